* HOIRO supply sensitivity at trim codes 0 and 127
.include benches/oscillator.inc

.control
foreach setting 0 127
  alter vcode dc = $setting
  foreach supply 162 180 198
    let volts = $supply / 100
    alter vdd dc = $&volts
    tran 5n 10u
    wrdata osc_c{$setting}_v{$supply}.txt v(clk) v(xdut.rst1) v(xdut.rst2)
  end
end
.endc

.end
