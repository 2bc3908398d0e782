gietally startup: settling from power-up and from test mode, at 0.5 uA
* 0.5 uA flows from t = 0, and the clamp holds IIN while TEST = 1; the supply ramps over 10 us.
* Spell 1: TEST = 1 from 70 us to 270 us with ATEST at VDD (the detector never asks); the TRIM
* pins are left open, as in a part powered before its host drives them: the one-shot's pulls must
* hold code 64 from the supply's rise.
* Spell 2 (.param spell=2): TEST = 1 from before power-up to 210 us, 200 us after the ramp,
* with ATEST at 0 V (the detector asks all the time); the tester holds the TRIM pins at code 64.
* benches/measure.py finds power-up (TEST
* low at t = 0) and TEST's release in the table and gives, for each, the time until every
* period is within 1% of the final one over the next 70 us; t_settle_us is the larger.
* default charge tolerance (1e-14 C) in place of 1e-15: t_settle moves under 0.15 us against
* a 30 us margin, and the top-rate spell costs 1.5 times at 1e-15 (both in the design notes)
.options chgtol=1e-14
.param trise=10u
.param spell=1
.param test0={spell == 1 ? 0 : vdd}
.param release={spell == 1 ? 270u : 210u}
* the run ends 1 us after the release's 70 us window
.csparam tstop={release + 71u}
.include $ROOT/benches/harness.sp
.param trim_driven={spell == 1 ? 0 : 1}
ISRC VCM IIN 0.5u
* TEST drives gates only, so spell 2 may hold it high before the supply is up
VTEST TEST_SRC 0 pwl(0 {test0} 70u {test0} 70.01u {vdd} {release} {vdd} {release + 10n} 0)
* ATEST follows the supply: a pin held above an unpowered VDD would feed it
VATEST ATEST_SRC 0 pwl(0 0 {trise} {spell == 1 ? vdd : 0})
.control
set num_threads=1
save v(pulse) v(test) v(iin) v(vdd) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n $&tstop 0 20n
* the code that the TRIM pins hold at the end (the pulls alone in spell 1)
let n = length(v(vdd)) - 1
let half = v(vdd)[n] / 2
let trim_code = (v(trim6)[n] gt half) * 64 + (v(trim5)[n] gt half) * 32 + (v(trim4)[n] gt half) * 16
let trim_code = trim_code + (v(trim3)[n] gt half) * 8 + (v(trim2)[n] gt half) * 4 + (v(trim1)[n] gt half) * 2 + (v(trim0)[n] gt half)
echo "trim_code = $&trim_code"
let dev = abs(v(iin) - 0.6)
let iin_excursion_mv = vecmax(dev) * 1000
echo "iin_excursion_mv = $&iin_excursion_mv"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(pulse) v(test)
.endc
.end
