* HOIRO supply current while oscillating at code 64
.include benches/oscillator.inc

.control
alter vcode dc = 64
tran 5n 8u
wrdata osc_current.txt v(clk) v(xdut.rst1) v(xdut.rst2) i(vdd)
.endc

.end
