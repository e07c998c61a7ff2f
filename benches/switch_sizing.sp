switch_sizing: largest on-resistance over 0.38 V to 0.82 V of mid-rail switch candidates

* supply and clocks holding every candidate on
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Von_clk on_clk 0 dc {vdd}
Von_clkb on_clkb 0 dc 0

* Two units of each kind, repeated below to size a candidate
.subckt n4pair a b clk vss
XN1 b clk a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XN2 b clk a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
.subckt n6pair a b clk vss
XN1 b clk a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XN2 b clk a vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.ends
.subckt p8pair a b clkb vdd
XP1 b clkb a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XP2 b clkb a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.ends
.subckt p8six a b clkb vdd
X1 a b clkb vdd p8pair
X2 a b clkb vdd p8pair
X3 a b clkb vdd p8pair
.ends

* Candidates, each on its own swept node: n units x W, p units x W
* c12: 12 x 4/0.15 and 12 x 8/0.35
Vc12 c12_a node dc 1m
Vc12_b c12_b node dc 0
X12n1 c12_a c12_b on_clk vss n4pair
X12n2 c12_a c12_b on_clk vss n4pair
X12n3 c12_a c12_b on_clk vss n4pair
X12n4 c12_a c12_b on_clk vss n4pair
X12n5 c12_a c12_b on_clk vss n4pair
X12n6 c12_a c12_b on_clk vss n4pair
X12p1 c12_a c12_b on_clkb vdd p8six
X12p2 c12_a c12_b on_clkb vdd p8six

* c16: 16 x 4/0.15 and 16 x 8/0.35
Vc16 c16_a node dc 1m
Vc16_b c16_b node dc 0
X16n1 c16_a c16_b on_clk vss n4pair
X16n2 c16_a c16_b on_clk vss n4pair
X16n3 c16_a c16_b on_clk vss n4pair
X16n4 c16_a c16_b on_clk vss n4pair
X16n5 c16_a c16_b on_clk vss n4pair
X16n6 c16_a c16_b on_clk vss n4pair
X16n7 c16_a c16_b on_clk vss n4pair
X16n8 c16_a c16_b on_clk vss n4pair
X16p1 c16_a c16_b on_clkb vdd p8six
X16p2 c16_a c16_b on_clkb vdd p8six
X16p3 c16_a c16_b on_clkb vdd p8pair
X16p4 c16_a c16_b on_clkb vdd p8pair

* c12w6: 12 x 6/0.15 and 12 x 8/0.35
Vw6 w6_a node dc 1m
Vw6_b w6_b node dc 0
Xw6n1 w6_a w6_b on_clk vss n6pair
Xw6n2 w6_a w6_b on_clk vss n6pair
Xw6n3 w6_a w6_b on_clk vss n6pair
Xw6n4 w6_a w6_b on_clk vss n6pair
Xw6n5 w6_a w6_b on_clk vss n6pair
Xw6n6 w6_a w6_b on_clk vss n6pair
Xw6p1 w6_a w6_b on_clkb vdd p8six
Xw6p2 w6_a w6_b on_clkb vdd p8six

* switch_midrail itself: 10 x 8/0.15 and 12 x 8/0.35
Vmid mid_a node dc 1m
Vmid_b mid_b node dc 0
Xmid mid_a mid_b on_clk on_clkb vdd vss switch_midrail

Vnode node 0 dc 0.6

.control
set num_threads=1
dc vnode 0.38 0.82 2m
foreach candidate c12 c16 w6 mid
  let ron = 1e-3 / abs(i(v{$candidate}_b))
  let peak = vecmax(ron) / 1000
  echo "{$candidate}_ron_kohm = $&peak"
end
.endc

.end
