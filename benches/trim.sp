* HOIRO trim range
.include benches/oscillator.inc

.control
foreach setting 0 63 64 127
  alter vcode dc = $setting
  tran 1n 10u
  wrdata osc_code{$setting}.txt v(clk) v(xdut.rst1) v(xdut.rst2)
end
.endc

.end
