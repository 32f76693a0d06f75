* Code-tuned third-order elliptic ladder

* Simulate the doubly terminated LC ladder with transconductors of one value, set
* by the code as (12 + code) units plus a fixed part. The response then scales with
* that value, and the trim prediction is off whenever the fixed part is not zero.
.subckt deck_ladder sp sn outp outn code0 code1 code2 code3 code4 vdd
+ unit=2e-6 fixed=0 cap=1e-12 c1=1 l2=1 c2=0 c3=1
bcode code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/v(vdd)
bgm gm 0 v = (12 + v(code))*unit + fixed

* terminations
bin 0 n1 i = v(gm)*(v(sp) - v(sn) - v(n1))
bload 0 n3 i = -v(gm)*v(n3)

* gyrator for the series inductor
bl1 0 n1 i = -v(gm)*v(l)
bl2 0 l i = v(gm)*(v(n1) - v(n3))
bl3 0 n3 i = v(gm)*v(l)

* capacitors, with c2 across the inductor for the transmission zero
cn1 n1 0 {c1*cap}
cl l 0 {l2*cap}
cz n1 n3 {c2*cap}
cn3 n3 0 {c3*cap}

* split the output
ep outp 0 n3 0 0.5
en outn 0 n3 0 -0.5
.ends deck_ladder
