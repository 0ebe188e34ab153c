* HOIRO temperature drift at trim codes 0 and 127
.include benches/oscillator.inc

.control
foreach setting 0 127
  alter vcode dc = $setting
  foreach celsius -40 27 125
    option temp = $celsius
    tran 5n 10u
    wrdata osc_c{$setting}_t{$celsius}.txt v(clk) v(xdut.rst1) v(xdut.rst2)
  end
end
.endc

.end
