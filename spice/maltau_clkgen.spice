* GATES
* Minimum devices unless noted. Speed is set by the 0.25 ns gaps and the
* 3.5 ns phi2, and every extra um costs supply current at 100 MHz.
.subckt maltau_clkgen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends maltau_clkgen_inv

.subckt maltau_clkgen_nand2 a b y vdd vss
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends maltau_clkgen_nand2

.subckt maltau_clkgen_nand3 a b c y vdd vss
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends maltau_clkgen_nand3

.subckt maltau_clkgen_nand4 a b c d y vdd vss
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd s3 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends maltau_clkgen_nand4

.subckt maltau_clkgen_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends maltau_clkgen_nor2

.subckt maltau_clkgen_nor4 a b c d y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb s2 b s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc s3 c s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpd y d s3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends maltau_clkgen_nor4

* y = not ((a1 or a2) and b)
.subckt maltau_clkgen_oai21 a1 a2 b y vdd vss
xna1 y a1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2 y a2 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa1 s2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2 y a2 s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends maltau_clkgen_oai21

* Always-on transmission gate. It stands in for one inverter delay, so a line and
* its complement leave the driver within 0.1 ns of each other.
.subckt maltau_clkgen_pass a y vdd vss
xn y vdd a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y vss a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends maltau_clkgen_pass

* transparent while en is high
.subckt maltau_clkgen_latch d en enb q vdd vss
xin d db vdd vss maltau_clkgen_inv
xtn db en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp db enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout x q vdd vss maltau_clkgen_inv
xhold q qb vdd vss maltau_clkgen_inv wn=0.42 wp=0.42 l=0.5 $ weak, so the input gate wins
xfn qb enb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp qb en x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends maltau_clkgen_latch

* out = not inb and outn = inb. The final pair is sized for a fanout of about 6
* at the line (delay.csv FO4 figures).
.subckt maltau_clkgen_driver inb out outn vdd vss wn=0.42 wp=0.84
xpass inb a vdd vss maltau_clkgen_pass
xinv inb b vdd vss maltau_clkgen_inv
xout a out vdd vss maltau_clkgen_inv wn={wn} wp={wp}
xoutn b outn vdd vss maltau_clkgen_inv wn={wn} wp={wp}
.ends maltau_clkgen_driver

.subckt maltau_clkgen vdd vss clk code_0 code_1 code_2 code_3 phi1 phi1n phi1e phi1en phi2_0 phi2_1 phi2_2 phi2_3 phi2n_0 phi2n_1 phi2n_2 phi2n_3 phi2e_0 phi2e_1 phi2e_2 phi2e_3 phi2en_0 phi2en_1 phi2en_2 phi2en_3

* INPUT BUFFER
xin0 clk clkb vdd vss maltau_clkgen_inv $ light load on the 500 Ohm clock source
xin1 clkb ck vdd vss maltau_clkgen_inv
xin2 ck ckb vdd vss maltau_clkgen_inv

* NON-OVERLAP CORE
* Phase 1 may start only once every phi2 line is low and every phi2n line is high,
* and phase 2 only once phi1 is low and phi1n high. Taken from the driven lines so the
* gap holds at the switches.
xoff2 phi2_0 phi2_1 phi2_2 phi2_3 low2 vdd vss maltau_clkgen_nor4
xoff2n phi2n_0 phi2n_1 phi2n_2 phi2n_3 high2b vdd vss maltau_clkgen_nand4
xoff2i high2b high2 vdd vss maltau_clkgen_inv
xset1 ck low2 high2 set1b vdd vss maltau_clkgen_nand3
xmaster1 set1b m1 vdd vss maltau_clkgen_inv wn=0.84 wp=1.68 $ fanout of 8 gates

* Two extra stages on each phase 1 input, because this turn-on path is otherwise
* short of the 0.25 ns gap at fast_hot.
xoff1a phi1 low1a vdd vss maltau_clkgen_inv
xoff1b low1a low1b vdd vss maltau_clkgen_inv
xoff1c low1b low1 vdd vss maltau_clkgen_inv
xoff1na phi1n high1a vdd vss maltau_clkgen_inv
xoff1nb high1a high1 vdd vss maltau_clkgen_inv
xset2 ckb low1 high1 set2b vdd vss maltau_clkgen_nand3
xmaster2 set2b m2 vdd vss maltau_clkgen_inv wn=0.84 wp=1.68 $ fanout of 9 gates

* LATE-EDGE DELAYS
* L = 0.5 stages give the 0.15 ns early lead at fast_hot with two stages.
xd1a m1 d1a vdd vss maltau_clkgen_inv wn=0.42 wp=0.42 l=0.5
xd1b d1a m1d vdd vss maltau_clkgen_inv wn=0.42 wp=0.42 l=0.5
xd2a m2 d2a vdd vss maltau_clkgen_inv wn=0.42 wp=0.42 l=0.5
xd2b d2a m2d vdd vss maltau_clkgen_inv wn=0.42 wp=0.42 l=0.5

* CODE LATCHES
* Open only while phase 1 is asserted, so the gates below never see a code edge
* during phase 2.
xlat0 code_0 m1 set1b q0 vdd vss maltau_clkgen_latch
xlat1 code_1 m1 set1b q1 vdd vss maltau_clkgen_latch
xlat2 code_2 m1 set1b q2 vdd vss maltau_clkgen_latch
xlat3 code_3 m1 set1b q3 vdd vss maltau_clkgen_latch

* PHASE 1 LINES
xe1 m1 e1b vdd vss maltau_clkgen_inv
xl1 m1 m1d l1b vdd vss maltau_clkgen_nor2
xdrv1e e1b phi1e phi1en vdd vss maltau_clkgen_driver wn=1 wp=2 $ 15 S3 gates and 12 fF wire, 22 fF
xdrv1 l1b phi1 phi1n vdd vss maltau_clkgen_driver wn=1 wp=2 $ 15 S1 gates and 12 fF wire, 22 fF

* PHASE 2 LINES
xe2_0 m2 q0 e2b0 vdd vss maltau_clkgen_nand2
xe2_1 m2 q1 e2b1 vdd vss maltau_clkgen_nand2
xe2_2 m2 q2 e2b2 vdd vss maltau_clkgen_nand2
xe2_3 m2 q3 e2b3 vdd vss maltau_clkgen_nand2
xl2_0 m2 m2d q0 l2b0 vdd vss maltau_clkgen_oai21
xl2_1 m2 m2d q1 l2b1 vdd vss maltau_clkgen_oai21
xl2_2 m2 m2d q2 l2b2 vdd vss maltau_clkgen_oai21
xl2_3 m2 m2d q3 l2b3 vdd vss maltau_clkgen_oai21
xdrv2e_0 e2b0 phi2e_0 phi2en_0 vdd vss maltau_clkgen_driver wn=0.42 wp=0.84
xdrv2e_1 e2b1 phi2e_1 phi2en_1 vdd vss maltau_clkgen_driver wn=0.42 wp=0.84
xdrv2e_2 e2b2 phi2e_2 phi2en_2 vdd vss maltau_clkgen_driver wn=0.42 wp=0.84
xdrv2e_3 e2b3 phi2e_3 phi2en_3 vdd vss maltau_clkgen_driver wn=0.5 wp=1 $ 8 S4 gates, 12 fF
xdrv2_0 l2b0 phi2_0 phi2n_0 vdd vss maltau_clkgen_driver wn=0.42 wp=0.84
xdrv2_1 l2b1 phi2_1 phi2n_1 vdd vss maltau_clkgen_driver wn=0.42 wp=0.84
xdrv2_2 l2b2 phi2_2 phi2n_2 vdd vss maltau_clkgen_driver wn=0.8 wp=1.6 $ 4 S2 gates, 15 fF
xdrv2_3 l2b3 phi2_3 phi2n_3 vdd vss maltau_clkgen_driver wn=1.6 wp=3.2 $ 8 S2 gates, 29 fF

.ends maltau_clkgen
