* HOIRO start-up from enable at trim code 0 and coarse code 0, the power-up setting
.include benches/oscillator.inc

.control
alter vcode dc = 0
alter vcoarse dc = 0
tran 5n 10u
wrdata osc_start.txt v(clk) v(xdut.rst1) v(xdut.rst2)
.endc

.end
