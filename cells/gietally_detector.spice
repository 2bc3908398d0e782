* gietally_detector: non-inverting Schmitt trigger (5 transistors) and a two-inverter buffer.
* Ports: VDD VSS IN OUT. OUT low = IN below the lower threshold V_L (the one-shot's request).
* Budget: hysteresis 55 +- 15 mV near VDD/2 (30-80 mV over corners and mismatch), crowbar ~1 uA
* at tt with IN between the thresholds, IN-to-OUT delay <= 60 ns at slow for IN falling at
* 0.2 V/us, node A <= 10 fF.
.subckt gietally_detector VDD VSS IN OUT

* ---- Schmitt core: MP1/MN1 inverter (IN to A), MP2/MN2 inverter (A to B), MP3 feedback ----
* first inverter pfet, lvt and long: a narrow pair that trips near VDD/2 and carries the crowbar
* (~1.1 uA at tt) while IN sits between the thresholds; small drain keeps A light
XMP1 A IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* first inverter nfet, minimum width and long: sets the crossing current with MP1; its drain-gate
* charge dominates A while A sits low, so no longer than the current needs
XMN1 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* positive feedback, minimum width and long: a fixed ~0.5 uA into A while B is low; its ratio to
* the MP1/MN1 crossing current sets the hysteresis (55-60 mV at every corner)
XMP3 A B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter pfet, minimum: keeps node A light
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter nfet, minimum lvt: trips at a lower A, so A swings less before B moves
XMN2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- buffer: B to C to OUT ----
* first buffer pfet, lvt: with the weak MN4 the buffer trips high (B ~1.1 V at slow), so OUT
* falls as soon as B leaves VDD rather than after the slow fall of B into MP3's gate
XMP4 C B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first buffer nfet, minimum width and long: weak, sets the high trip with MP4
XMN4 C B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output pfet: drives TRIG, the DTEST buffer and ~5 fF of wire in a few ns
XMP5 OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output nfet: the falling OUT edge (the request) is the timed one
XMN5 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimate, removed once drawn
CW_A A VSS 1f
* wire load estimate, removed once drawn
CW_B B VSS 1f
* wire load estimate, removed once drawn
CW_C C VSS 1f
* wire load estimate, removed once drawn
CW_OUT OUT VSS 1f
.ends gietally_detector
