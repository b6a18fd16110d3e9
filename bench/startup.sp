* danaif start-up: supply ramp with the reference present, differential kick, codes 0 and 31
.include $ROOT/spice/danaif.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0

* supply ramp and reference
Vss vss 0 0
Vdd vdd vss pwl(0 0 1u {vdd})
Iref vdd iref 20u
Rref vdd iref 10meg

* trim pins, each to vdd or vss through 1 kohm
Rt4h vdd trim4 {b4 > 0.5 ? 1k : 1T}
Rt4l trim4 vss {b4 > 0.5 ? 1T : 1k}
Rt3h vdd trim3 {b3 > 0.5 ? 1k : 1T}
Rt3l trim3 vss {b3 > 0.5 ? 1T : 1k}
Rt2h vdd trim2 {b2 > 0.5 ? 1k : 1T}
Rt2l trim2 vss {b2 > 0.5 ? 1T : 1k}
Rt1h vdd trim1 {b1 > 0.5 ? 1k : 1T}
Rt1l trim1 vss {b1 > 0.5 ? 1T : 1k}
Rt0h vdd trim0 {b0 > 0.5 ? 1k : 1T}
Rt0l trim0 vss {b0 > 0.5 ? 1T : 1k}
Rnarrow vdd narrow 1k

* 1 mV, 1 ns differential kick at 1.5 us through the 100 ohm source
Vsp sp vss pwl(0 0 1.5u 0 1.5001u 0.5m 1.501u 0.5m 1.5011u 0)
Vsn sn vss pwl(0 0 1.5u 0 1.5001u -0.5m 1.501u -0.5m 1.5011u 0)
Rsp sp inp 50
Rsn sn inn 50

Xdut inp inn outp outn narrow trim4 trim3 trim2 trim1 trim0 iref vdd vss danaif
Clp outp vss 0.5p
Cln outn vss 0.5p

* KLU, as in the Python benches, for half the time a point
.option klu

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn) v(xdut.vcm_ref)

* code 0
* A 200 ps step still gives 12 points a period of a tank ringing at 400 MHz, and moves the
* figure by under 1 uV against 50 ps at tt and ss_hot (doc/ci_time.md).
tran 200p 3u 0 200p
let window = (time ge 2.9u) & (time le 3.0u)
let diff_mv = 1000 * vecmax(abs(v(outp) - v(outn)) * window)
let cmx_mv = 1000 * vecmax(abs((v(xdut.xp) + v(xdut.xn)) / 2 - v(xdut.vcm_ref)) * window)
let cmy_mv = 1000 * vecmax(abs((v(xdut.yp) + v(xdut.yn)) / 2 - v(xdut.vcm_ref)) * window)
print diff_mv cmx_mv cmy_mv
let worst = diff_mv
if cmx_mv > worst
  let worst = cmx_mv
end
if cmy_mv > worst
  let worst = cmy_mv
end

* code 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 200p 3u 0 200p
let window = (time ge 2.9u) & (time le 3.0u)
let diff_mv = 1000 * vecmax(abs(v(outp) - v(outn)) * window)
let cmx_mv = 1000 * vecmax(abs((v(xdut.xp) + v(xdut.xn)) / 2 - v(xdut.vcm_ref)) * window)
let cmy_mv = 1000 * vecmax(abs((v(xdut.yp) + v(xdut.yn)) / 2 - v(xdut.vcm_ref)) * window)
print diff_mv cmx_mv cmy_mv
let worst = diff_mv
if cmx_mv > worst
  let worst = cmx_mv
end
if cmy_mv > worst
  let worst = cmy_mv
end

let error_mv = worst
if tran1.worst > error_mv
  let error_mv = tran1.worst
end
print error_mv
.endc
.end
