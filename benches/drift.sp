* HOIRO temperature drift at code 64
.include benches/oscillator.inc

.control
alter vcode dc = 64
foreach celsius -40 27 125
  option temp = $celsius
  tran 5n 8u
  wrdata osc_t{$celsius}.txt v(clk) v(xdut.rst1) v(xdut.rst2)
end
.endc

.end
