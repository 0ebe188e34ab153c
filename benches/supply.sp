* HOIRO supply sensitivity at code 64
.include benches/oscillator.inc

.control
alter vcode dc = 64
foreach supply 162 180 198
  let volts = $supply / 100
  alter vdd dc = $&volts
  tran 5n 8u
  wrdata osc_v{$supply}.txt v(clk) v(xdut.rst1) v(xdut.rst2)
end
.endc

.end
