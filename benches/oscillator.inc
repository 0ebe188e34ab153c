* HOIRO testbench core
* The supply, enable, trim code and coarse code follow the nodes vdd, code and coarse, so a
* control loop can alter vdd, vcode or vcoarse alone between runs. Coarse code 1 is the
* 7.4 pF setting.

.include spice/hoiro.spice

.param vsup={vdd}
vdd vdd 0 {vsup}
vcode code 0 64
vcoarse coarse 0 1

* enable with a 1 ns edge at 20 ns, through a 1 kohm source
ben en_src 0 v = v(vdd) * min(1, max(0, (time - 20n) / 1n))
ren en_src en 1k

* trim code bits from the node code, each through a 1 kohm source
bt0 trim0_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bt1 trim1_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 trim2_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 trim3_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 trim4_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt5 trim5_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bt6 trim6_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k
rt3 trim3_src trim3 1k
rt4 trim4_src trim4 1k
rt5 trim5_src trim5 1k
rt6 trim6_src trim6 1k

* coarse code bits from the node coarse, each through a 1 kohm source
bc0 coarse0_src 0 v = v(vdd) * (floor((v(coarse) + 0.25) / 1) - 2 * floor((v(coarse) + 0.25) / 2))
bc1 coarse1_src 0 v = v(vdd) * (floor((v(coarse) + 0.25) / 2) - 2 * floor((v(coarse) + 0.25) / 4))
rc0 coarse0_src coarse0 1k
rc1 coarse1_src coarse1 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 coarse0 coarse1 clk hoiro

* clk drives about two gate loads and a short wire
cclk clk 0 20f
