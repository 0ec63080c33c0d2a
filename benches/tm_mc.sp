* Zebmar test-mode write trip under mismatch
.include $ROOT/cells/zm_cell.sp

* SUPPLY
Vdd vdd 0 {vdd}

* TEST-MODE WORDLINE
* TM and TMW are held high, so the operating point is the settled tap. The wordline is
* static through the ramps, so it carries no wire load.
XVWL vdd vdd 0 0 vwl vdd 0 zm_vwl
XWL 0 vwl wl vdd 0 zm_wldrv

* CELL
XCELL bl blb wl vdd 0 zm_cell
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

* BITLINES
* The ramps of cell_mc: BL falls to -0.4 V in 10 us (write 0, Q held 1), returns, then BLB
* falls the same way (write 1). Going below ground gives a figure for a cell that will not
* write at 0 V.
Vbl bl 0 pwl(0 {vdd} 0.1u {vdd} 10.1u -0.4 10.2u {vdd})
Vblb blb 0 pwl(0 {vdd} 10.3u {vdd} 20.3u -0.4 20.4u {vdd})

.save v(vdd) v(bl) v(blb) v(wl) v(xcell.q) v(xcell.qb)

.control
tran 5n 20.4u 0 10n

* TRIPS
* The trip is where the node that held 0 passes 0.35 VDD, as in cell_mc and the model.
let vlow = v(vdd)[0] * 0.35
meas tran wtrip_w0 find v(bl) when v(xcell.qb)=vlow rise=1
meas tran wtrip_w1 find v(blb) when v(xcell.q)=vlow rise=1 td=10.2u

* TAP
meas tran wl_level find v(wl) at=50n
let wl_drop = v(vdd)[0] - wl_level
echo "wl_drop = $&wl_drop"
.endc
.end
