* Two-pole loop of ideal transconductors

* Break the loop between x (the first stage output) and y (the second stage input).
* Both sides are loaded, so the current-injection run of the probe matters.
.subckt deck_loop_pair x y sign=1 gm1=1e-3 r1=20e3 c1=10e-12 ry=20e3 cy=5.9155e-12 gm2=1e-3 r2=10e3 c2=0.3183e-12
g1 x 0 z 0 {sign*gm1}
r1 x 0 {r1}
c1 x 0 {c1}
ry y 0 {ry}
cy y 0 {cy}
g2 0 z y 0 {gm2}
r2 z 0 {r2}
c2 z 0 {c2}
.ends deck_loop_pair
