* HOIRO start-up from enable at trim code 0 and coarse code 0, the power-up setting
.include benches/oscillator.inc
.csparam level={vdd / 2}

.control
set level = "$&level"
alter vcode dc = 0
alter vcoarse dc = 0

* run until clk has risen five times, or to 16 us if it stops
set rises = 1
stop when v(clk) > $level
tran 5n 16u
while $rises < 5
  delete all
  stop when v(clk) < $level
  resume
  delete all
  stop when v(clk) > $level
  resume
  let rises = $rises + 1
  set rises = "$&rises"
end
delete all

wrdata osc_start.txt v(clk) v(xdut.rst1) v(xdut.rst2)
.endc

.end
