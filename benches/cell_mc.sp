Zebmar cell Monte Carlo: butterfly of two zm_half and write trips of one zm_cell
.include $ROOT/cells/zm_cell.sp

Vdd vdd 0 {vdd}

* BUTTERFLY, LOOP OPEN
Vu u 0 0
XHQ vdd vdd u q_side vdd 0 zm_half
XHQB vdd vdd u qb_side vdd 0 zm_half

* WRITE RAMPS
* Slow ramps in place of DC sweeps: a DC sweep of the closed loop that loses convergence
* restarts from a fresh operating point and can land in either state. At 0.2 mV/ns the flip
* lags the static trip by under 1 mV. The bitlines end below ground so that every flip is seen.
* The trip is taken where the low node passes 0.35 VDD. It sits below 0.25 VDD up to the trip,
* and some cells linger near VDD/2 for 100 ns after it, which would delay a mid-rail crossing.
Vbl bl 0 pwl(0 {vdd} 0.1u {vdd} 10.1u -0.4 10.2u {vdd})
Vblb blb 0 pwl(0 {vdd} 10.3u {vdd} 20.3u -0.4 20.4u {vdd})
Vwl wl 0 {vdd}
Xcell bl blb wl vdd 0 zm_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.save v(vdd) v(q_side) v(qb_side) v(bl) v(blb) v(xcell.q) v(xcell.qb)

.control
op
let vsup = v(vdd)
set vsup = "$&vsup"
dc vu 0 $vsup 4m
wrdata butterfly.txt v(q_side) v(qb_side)

tran 5n 20.4u 0 10n
let vlow = v(vdd)[0] * 0.35
meas tran wtrip_w0 find v(bl) when v(xcell.qb)=vlow rise=1
meas tran wtrip_w1 find v(blb) when v(xcell.q)=vlow rise=1 td=10.2u

* BOOSTED WORDLINE
* The same sample again with the wordline at VDD (1 + 0.1/1.2), the sensitivity model's
* BOOST_RISE. It runs only at the assist's supplies, up to 1.5 V, so the rows' runs at 1.62 and
* 1.98 V cost no more.
if $vsup < 1.55
  let vboost = $vsup * (1 + 0.1 / 1.2)
  alter vwl dc = vboost
  tran 5n 20.4u 0 10n
  let vlow = v(vdd)[0] * 0.35
  meas tran boost_wtrip_w0 find v(bl) when v(xcell.qb)=vlow rise=1
  meas tran boost_wtrip_w1 find v(blb) when v(xcell.q)=vlow rise=1 td=10.2u
end
.endc
.end
