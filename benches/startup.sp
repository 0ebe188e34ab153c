* HOIRO start-up from enable at code 0
.include benches/oscillator.inc

.control
alter vcode dc = 0
tran 1n 10u
wrdata osc_start.txt v(clk) v(xdut.rst1) v(xdut.rst2)
.endc

.end
