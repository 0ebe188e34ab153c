* HOIRO supply current while oscillating at code 64
.include benches/oscillator.inc
.csparam level={vdd / 2}

.control
set level = "$&level"
alter vcode dc = 64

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

wrdata osc_current.txt v(clk) v(xdut.rst1) v(xdut.rst2) i(vdd)
.endc

.end
