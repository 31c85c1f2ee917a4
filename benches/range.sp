range: sensor offsets that drive the trim to codes 0 and 63
*------------------------------------------------------------------------------
* range.sp  Trim range of the DAC in large signal
*------------------------------------------------------------------------------
.include rig.sp

.control
let v7 = 2.0
let range_lo_mv = 0
let range_hi_mv = 0
let cross = 1e30
let nodeerr = 1e30
let lastout = 0
let lastoff = 0
compose sweepends values -0.5 0.6
compose sweepcodes values 0 63
let side = 0
let endnow = 0
let codenow = 0
let found = 0

* OUT falls as the offset rises at a fixed code. Where OUT stays on the
* trimmable side of V7 over the whole sweep, the trim reaches past the sweep
* end, and the end is printed as a bound.
while side < 2
  let codenow = sweepcodes[side]
  let endnow = sweepends[side]
  alterparam code = $&codenow
  reset
  dc voff -0.5 0.6 0.005
  let lastout = v(out)[length(v(out)) - 1]
  let firstout = v(out)[0]
  let cross = 1e30
  meas dc cross when v(out)=$&v7
  let found = 0
  if cross < 1e29
    let found = cross
  else
    if side = 0
      if firstout < v7
        let found = endnow
        echo "note: OUT at code 0 stays below V7 down to the sweep end"
      end
    else
      if lastout > v7
        let found = endnow
        echo "note: OUT at code 63 stays above V7 up to the sweep end"
      end
    end
  end
  if found ne 0
    alter voff dc = found
    op
    let nodeerr = abs(v(xch.node) - v(xch.xread.vdsref))
    if nodeerr < 0.01
      if side = 0
        let range_lo_mv = found * 1e3
      else
        let range_hi_mv = found * 1e3
      end
    else
      echo "note: the loop does not regulate at the range point"
    end
  end
  let side = side + 1
end
print range_lo_mv range_hi_mv
.endc
.end
