* gietally_detector: non-inverting Schmitt trigger (5 transistors) and a two-inverter buffer.
* Ports: VDD VSS IN OUT. OUT low = IN below the lower threshold V_L (the one-shot's request).
* Budget: hysteresis 55 +- 15 mV near VDD/2 (30-80 mV over corners and mismatch), crowbar ~1 uA
* at tt and <= 1.5 uA at every corner and crossing with IN between the thresholds, IN-to-OUT
* delay <= 60 ns at slow for IN falling at 0.2 V/us, node A <= 10 fF. Met on the extracted
* leaf: hysteresis 50.5 to 66.0 mV over the corners, the crossings and ff at 1.62 V, 0 C;
* crowbar 1.47 uA at fast; 59.5 ns at slow; node A 3.4 fF of gates near V_L (13 fF at rest, MN1
* in triode) and 0.67 fF of wire. The crowbar at fast bounds the current at slow (see the design
* notes, Detector).
* Crowbar: with IN between the thresholds and coming from above (B high, MP3 off) the supply
* current is MP1's saturation current, plus leakage at fast. Its spread is that of a CMOS
* inverter's crossing current, I ~ (VDD - Vtn - |Vtp|)^2: +-10 % of VDD alone gives x1.45 / x0.65,
* the process alone x1.39 / x0.67, the temperature alone x1.08 / x0.96. Both lvt devices give the
* largest overdrive and put MN1 near its zero-temperature-coefficient point; fast / tt is still
* 2.1, so the crowbar is set to 0.70 uA at tt to stay under 1.5 uA at fast (1.47 uA; 0.24 uA at
* slow, extracted). Figures in this file are from the detector bench: schematic with 1 fF wire
* estimates on A, B, C and OUT, unless they say extracted.
.subckt gietally_detector VDD VSS IN OUT

* ---- Schmitt core: MP1/MN1 inverter (IN to A), MP2/MN2 inverter (A to B), MP3 feedback ----
* first inverter pfet, lvt, minimum width, long: its saturation current is the crowbar (0.70 /
* 0.25 / 1.36 uA at tt / slow / fast); minimum width keeps A light (a 0.7 um wide MP1 gave 7 %
* more slow current per fast current but 6 ns more at slow); l puts V_L 14 mV below VDD/2 at tt
XMP1 A IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first inverter nfet, lvt, minimum width, long: 0.5 V of overdrive at VDD/2 sits near the nfet's
* zero-TC point (x0.94 at 70 C), so the trip moves up at fast and holds MP1's current back (slow /
* fast crowbar 0.17, against 0.14 with a regular 0.42/6.5 MN1, 4 ns slower); no wider: its gate
* loads A while MN1 is in triode (13 fF on A at rest, 3.4 fF near V_L; 1/25 cost 49 ns at slow)
XMN1 A IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* positive feedback is a three-device stack, all gates on B, about 0.2 uA into A at V_H (tt);
* its ratio to the first inverter's transconductance sets the hysteresis, 59 mV at tt
* (extracted). The pair that carries the length is lvt, as MP1 and MN1 are, so that its current
* follows the supply, temperature and process as the inverter's does: a regular pair's current
* grows as (VDD - |Vtp|)^2 with |Vtp| near 1 V: with it the hysteresis rises x1.40 from 1.62 to
* 1.98 V (ss, 0 C), against x1.14 with this pair. Two lvt 0.42/19 devices carry the length (38 um
* in all, above the 20.2 um bin in one piece); their gates load B more than a regular pair's
* would, about 1 ns at slow, of which the wider MP4 wins back 0.6 ns
* drain device, hvt and short, next to A: its |Vt| is above the pair's, so it turns on after the
* pair has drawn its channel charge from VDD and turns off before the pair gives it back; a plain
* two-device stack fed that charge through A and OUT chattered (5 to 18 edges per ramp,
* extra_edges); 1.2 um, since 2 um of channel on A chattered again at the 1 mV/us check and
* 0.8 um (lower |Vt|) at the 0.4 V/us rise at fast; no extra edge at the corners and the six
* crossings and over 10 seeds at tt, slow and fast (extracted)
XMP3A A B P3A VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback, middle device of the stack, lvt: half of the length that sets the current
XMP3B P3A B P3B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback, supply device of the stack, lvt: the other half, matched to XMP3B, a separate instance
XMP3C P3B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter pfet, minimum: keeps node A light
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second inverter nfet, minimum lvt: trips at a lower A, so A swings less before B moves; a wider
* one leaks more through MP2 while A rests at 0.35 V at fast (0.06 uA of the crowbar at this size)
XMN2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- buffer: B to C to OUT ----
* first buffer pfet, lvt: with the weak MN4 the buffer trips high, so OUT falls early in B's slow
* fall into MP3's gates; 1.68 wide, not 0.84: 0.45 ns less at slow (extracted 59.5 ns) for
* 0.015 uA more crowbar at fast; l = 0.5, not 0.35: at 0.35 its off-state leakage was 0.27 uA of
* the crowbar at fast
XMP4 C B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* first buffer nfet, minimum width and long: weak, sets the high trip with MP4
XMN4 C B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output pfet: drives TRIG, the DTEST buffer and ~5 fF of wire in a few ns
XMP5 OUT C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output nfet: the falling OUT edge (the request) is the timed one
XMN5 OUT C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gietally_detector
