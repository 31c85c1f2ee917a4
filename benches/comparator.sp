comp offset, decision time, idle current and kickback
*------------------------------------------------------------------------------
* comparator.sp  Comparator offset, speed, idle current and kickback
*------------------------------------------------------------------------------
.include ../cells/comp.sp

* supplies
vdd    vdd   0 {vdd}
vddd   vddd  0 {vddd}

* clock from a logic output
vck    cks   0 pulse(0 {vddd} 100n 3n 3n 3u 8u)
rck    cks   ck 2k

* OUTI, low impedance
vcm    cmi   0 dc 2.1
vstep  stp   cmi pulse(0 0 6u 3n 3n 20u 40u)
rinp   stp   inp 100

* tester pin TGT
vtgt   tgt   0 dc 2.1
voff   tgo   tgt dc 0
rtgt   tgo   inn 10k
ctgt   inn   0 5p

x1     inp inn ck q vdd vddd 0 comp
cq     q     0 20f

* The operating point would leave the output latch metastable.
.nodeset v(x1.latch_q)=0 v(x1.latch_qb)={vdd}

.control
save v(q) v(ck) v(inn) v(tgo) v(vddd) i(vdd) i(vddd)

* Vectors are made before the first analysis so that they outlive the
* plots destroyed inside the loops.
let fail           = 0
let offset_mv      = 999
let offset_low_mv  = 999
let offset_high_mv = 999
let decision_ns    = 0
let kickback_us    = 0
let idle_na        = 999
let vlogic         = 0
let half           = 0
let index          = 0
let level          = 0
let lo             = 0
let hi             = 0
let mid            = 0
let step           = 0
let inn_shift      = 0
let trip           = 0
let trip_mv        = 0
let sense          = 0
let tck            = 0
let tq             = 0
let decision       = 0
let edge           = 0
let t0             = 0
let t1             = 0
let tend           = 0
let tset           = 0
let kick           = 0
let ivdd           = 0
let ivddd          = 0
compose levels     values 2.1 1.2 2.5
compose still      values 0 0 6u 3n 3n 20u 40u
compose rising     values 10m 1m 6u 3n 3n 20u 40u
compose falling    values 10m 1m 6u 3n 3n 20u 40u
compose edge_start values 100n 3.1u
compose edge_stop  values 3.1u 6u
compose clock      values 0 1 100n 3n 3n 3u 1
let rising[0]  = -10e-3
let falling[1] = -1e-3

* The typical OUTI level comes first, then both ends of the range.
let index = 0
while index < 3
  let level = levels[index]
  alter vcm dc = level
  alter vtgt dc = level

  * trip point, binary search on inp - inn
  alter @vstep[pulse] = still
  let lo = -20e-3
  let hi = 20e-3
  let step = 0
  while step < 11
    let mid = (lo + hi) / 2
    let inn_shift = -mid
    alter voff dc = inn_shift
    tran 2n 600n
    meas tran qlast find v(q) at=590n
    meas tran vsupply find v(vddd) at=590n
    let vlogic = vsupply
    let half = vlogic / 2
    if qlast > half
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let step = step + 1
  end
  let trip = (lo + hi) / 2
  if lo < -19.9e-3
    let fail = 1
  end
  if hi > 19.9e-3
    let fail = 1
  end
  let trip_mv = trip * 1e3
  if index = 0
    let offset_mv = trip_mv
  end
  if index = 1
    let offset_low_mv = trip_mv
  end
  if index = 2
    let offset_high_mv = trip_mv
  end

  * decision at 1 mV past this sample's own trip point
  * The first clock sets q to the opposite state, 10 mV the other way.
  let inn_shift = -trip
  alter voff dc = inn_shift
  let sense = 1
  while sense > -2
    if sense > 0
      alter @vstep[pulse] = rising
    else
      alter @vstep[pulse] = falling
    end
    tran 10n 9u

    let tck = -1
    let tq = -1
    meas tran tck when v(ck)=$&half rise=2
    meas tran qbefore find v(q) at=8u
    meas tran qafter find v(q) at=9u
    if sense > 0
      if qbefore > 0.2 * vlogic
        let fail = 1
      end
      if qafter < 0.8 * vlogic
        let fail = 1
      else
        meas tran tq when v(q)=$&half rise=1 from=8u
      end
    else
      if qbefore < 0.8 * vlogic
        let fail = 1
      end
      if qafter > 0.2 * vlogic
        let fail = 1
      else
        meas tran tq when v(q)=$&half fall=1 from=8u
      end
    end
    if tck < 0
      let fail = 1
    end
    if tq < 0
      let fail = 1
    else
      let decision = (tq - tck) * 1e9
      if decision > decision_ns
        let decision_ns = decision
      end
    end

    * kickback on inn after each clock edge
    let dev = abs(v(inn) - v(tgo))
    let edge = 0
    while edge < 2
      let t0 = edge_start[edge]
      let t1 = edge_stop[edge]
      let tend = t1 - 10n
      meas tran devpeak max dev from=$&t0 to=$&t1
      meas tran devend find dev at=$&tend
      if devend > 1e-4
        let fail = 1
      end
      if devpeak > 1e-4
        let tset = -1
        meas tran tset when dev=1e-4 fall=last from=$&t0 to=$&t1
        if tset < 0
          let fail = 1
        end
        let kick = (tset - t0) * 1e6
        if kick > kickback_us
          let kickback_us = kick
        end
      end
      let edge = edge + 1
    end
    destroy
    let sense = sense - 2
  end
  let index = index + 1
end

* idle current, long after one decision
alter vcm dc = 2.1
alter vtgt dc = 2.1
alter voff dc = 0
alter @vstep[pulse] = still
let clock[1] = vlogic
alter @vck[pulse] = clock
tran 100n 100u
let ivdd = 1
let ivddd = 1
meas tran ivdd avg i(vdd) from=80u to=100u
meas tran ivddd avg i(vddd) from=80u to=100u
let idle_na = (abs(ivdd) + abs(ivddd)) * 1e9

if fail > 0
  let offset_mv      = 999
  let offset_low_mv  = 999
  let offset_high_mv = 999
  let decision_ns    = 999
  let kickback_us    = 999
end
print offset_mv offset_low_mv offset_high_mv decision_ns idle_na kickback_us
.endc
.end
