* behavioural oscillator and its first divide-by-16, for the settling run, fitted at the corner
* f(vctrl) = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2, cvar is the varactors' load on vctrl
* dev integrates f - 4 GHz in oscillator cycles (1 V a cycle), so the divided phase
* keeps full precision over long runs
* the last divide-by-2 and the top's retime flip-flop are on transistors, so that the phase
* detector gets the top's divided edge; the 250 MHz output falls where the divided phase is
* whole at edge, and the 1 GHz retime clock with it, because the kit inverters turn them round
.subckt osc_div16 vctrl clk_src clk_fast_src vss vdd=1.8 f0=4e9 v0=0.85 k1=1.25e8 k2=0 cvar=0.8p edge=0 rout=50
cvar vctrl vss {cvar}
bdev vss dev i={f0}-4e9+{k1}*(v(vctrl)-{v0})+{k2}*(v(vctrl)-{v0})*(v(vctrl)-{v0})
cdev dev vss 1
rdev dev vss 1e12
bout out vss v={vdd}/2*(1-tanh(30*sin(2*pi*(250e6*(time-{edge})+v(dev)/16))))
rout out clk_src {rout}
bfast fast vss v={vdd}/2*(1-tanh(30*sin(2*pi*(1e9*(time-{edge})+v(dev)/4))))
rfast fast clk_fast_src {rout}
.ends osc_div16
