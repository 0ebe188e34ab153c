* HOIRO supply sensitivity at trim codes 0 and 127
.include benches/oscillator.inc

.control
foreach setting 0 127
  alter vcode dc = $setting
  foreach supply 162 180 198
    let volts = $supply / 100
    let level = volts / 2
    set level = "$&level"
    alter vdd dc = $&volts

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

    wrdata osc_c{$setting}_v{$supply}.txt v(clk) v(xdut.rst1) v(xdut.rst2)
  end
end
.endc

.end
