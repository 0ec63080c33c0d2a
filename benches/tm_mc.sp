* Zebmar test-mode write trip under mismatch
.include $ROOT/cells/zm_cell.sp

* SUPPLY
Vdd vdd 0 {vdd}

* TEST-MODE WORDLINE
* TM and TMW are held high, so the operating point is the settled tap.
XVWL vdd vdd vwl vdd 0 zm_vwl
XWL 0 vwl wl vdd 0 zm_wldrv

* CELL
XCELL bl blb wl vdd 0 zm_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* BITLINES
* Slow ramps, because a DC sweep here restarts each point from scratch and
* loses the state of the cell. BL falls (write 0, Q held 1), returns, then
* BLB falls (write 1). Going on to -0.4 V gives a figure for a cell that will
* not write at 0 V.
.param vlow=-0.4 ramp=4u
Vbl bl 0 pwl(0 {vdd} 10n {vdd} {10n+ramp} {vlow} {20n+ramp} {vdd})
Vblb blb 0 pwl(0 {vdd} {30n+ramp} {vdd} {30n+2*ramp} {vlow})

.save v(vdd) v(bl) v(blb) v(wl) v(xcell.q) v(xcell.qb)

.control
tran 1n 8.04u 0 1n
meas tran wtrip_w0 find v(bl) when v(xcell.q)=v(xcell.qb) cross=1
meas tran wtrip_w1 find v(blb) when v(xcell.q)=v(xcell.qb) cross=2
meas tran wl_level find v(wl) at=5n
let wl_drop = v(vdd)[0] - wl_level
echo "wl_drop = $&wl_drop"
.endc
.end
