comp_drive: comparator trip point with the readout driving OUTI
*------------------------------------------------------------------------------
* comp_drive.sp  Comparator dynamic offset in the channel
*------------------------------------------------------------------------------
.include rig.sp

* stiff drive for the static trip point
* The bench source meets OUTI through 1 Tohm during the real-drive search and
* through 100 ohm, as in the comparator bench, during the static one. It sits
* at the loop's own OUTI level, so the readout stays in regulation.
vstiff stiff 0     dc 2.0
rstiff stiff xch.outi 1e12

* Vectors are made before the trim's first analysis so that they outlive
* the plots destroyed inside the search.
.control
let dynamic_offset_mv = 999
let trip_real_mv      = 999
let trip_stiff_mv     = 999
let kick_mv           = 999
let fail              = 0
let outi0             = 0
let vlogic            = 0
let half              = 0
let arrangement       = 0
let lo                = 0
let hi                = 0
let mid               = 0
let step              = 0
let tgt_now           = 0
let kick              = 0
let outp              = 0
let outn              = 0
let qlast             = 0
compose trips values 0 0
let outi_base         = 0
let outi_low          = 0
let outi_high         = 0
compose clock values 0 1 20n 3n 3n 3u 8u
.endc

.include trim.sp

.control
* trimmed operating point, clock low
op
let outi0 = v(xch.outi)
let vlogic = v(vddd)
let half = vlogic / 2
if abs(v(xch.node) - v(xch.xread.vdsref)) > 0.01
  let fail = 1
  echo "note: NODE is more than 10 mV from VDSREF at the trimmed code"
end
if v(xch.outi) < 0.1 or v(xch.outi) > v(vdd) - 0.1
  let fail = 1
  echo "note: OUTI is at a rail at the trimmed code"
end
alter vstiff dc = outi0

* one clock pulse a trial, decision read while the clock is high
let clock[1] = vlogic
alter @vck[pulse] = clock

* trip point of OUTI - TGT, binary search over +-5 mV in 20 uV
* Real drive first, then the stiff one. The trip is taken against the
* operating-point OUTI, which the stiff source also holds. The latch keeps
* its operating-point state until a decision, so a trial counts only where
* the StrongARM outputs have split.
while arrangement < 2
  if arrangement = 1
    alter rstiff = 100
  end
  let lo = -5e-3
  let hi = 5e-3
  let step = 0
  while step < 9
    let mid = (lo + hi) / 2
    let tgt_now = outi0 - mid
    alter vtgt dc = tgt_now
    tran 1n 70n
    meas tran qlast find v(cmp_q) at=68n
    meas tran outp find v(xch.xcomp.outp) at=68n
    meas tran outn find v(xch.xcomp.outn) at=68n
    if abs(outp - outn) < v(vdd)[0] / 2 or abs(qlast - half) < 0.3 * vlogic
      let fail = 1
      echo "note: no decision in arrangement $&arrangement, step $&step"
    end
    if arrangement = 0
      if step = 0
        meas tran outi_base find v(xch.outi) at=19n
        meas tran outi_low min v(xch.outi) from=20n to=60n
        meas tran outi_high max v(xch.outi) from=20n to=60n
        let kick = outi_low - outi_base
        if outi_high - outi_base > abs(kick)
          let kick = outi_high - outi_base
        end
        let kick_mv = kick * 1e3
      end
    end
    if qlast > half
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let step = step + 1
  end
  if lo < -4.9e-3 or hi > 4.9e-3
    let fail = 1
    echo "note: the trip point lies outside +-5 mV in arrangement $&arrangement"
  end
  let trips[arrangement] = (lo + hi) / 2
  let arrangement = arrangement + 1
end

if fail = 0
  let trip_real_mv = trips[0] * 1e3
  let trip_stiff_mv = trips[1] * 1e3
  let dynamic_offset_mv = trip_real_mv - trip_stiff_mv
end
print outi0 kick_mv trip_real_mv trip_stiff_mv dynamic_offset_mv
.endc
.end
