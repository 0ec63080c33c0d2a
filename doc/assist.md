# Wordline assist

With WA high, a write lifts the selected wordline above VDD. The pass gates then overdrive the
pull-ups harder, and a cell writes at supplies where its plain write trip runs out. The boost is
a kick through a capacitor on the wordline rail VWL, as in the wordline boosting of "SRAM based
28 nm Technology for consumer electronics applications" (section III). Reads keep the plain
wordline, so the read SNM is not touched. WA is meant for supplies from 1.2 V to 1.5 V.

## Circuit

Everything but the WA input latch is in zm_vwl, next to the test-mode stack that shares the rail.

| part | devices | purpose |
|---|---|---|
| WA latch and select | ctrl_latch, NAND3 in zm_ctrl | AW = WA and WE and not TM, latched with the other inputs |
| replica row | row NAND, 3 um hvt driver, half a wordline | tells when the selected wordline is up |
| delay chain | D1 to D5, two inverters apart | orders header off, kick and release |
| gate supply VG | 8 um and 2 um PMOS | VDD normally, VWL while the rail is boosted |
| rail-select gates | the test-mode NANDs, now on VG, with AHOLDB added | hold the header and the tap switch off |
| boost capacitor | sky130_fd_pr__cap_mim_m3_1, 6 x 6 um | couples the plate's edge into VWL |
| plate driver | NAND2 and an 8 um / 4 um inverter | the kick |

An assisted write runs as follows:
- AW holds WLEN until CLK falls, as a test-mode write does, so the boost gets the whole CLK-high
  phase.
- WLEN rises and the selected wordline charges from VWL through the header, as in any cycle. The
  replica row fires with it.
- D1, the replica wordline past its inverter's threshold, pulls AHOLDB low. HOFF rises from VDD and
  turns the header off.
- Once HOFF is seen high, VG is switched from VDD to VWL, and one gate later the plate rises. VWL
  and the selected wordline rise by about VDD times Cb over the rail's capacitance.
- WLEN falls and the wordline falls with it. D3 falling drops the plate, and D5 falling turns the
  header back on and VG back to VDD, after the wordline is low.

TM wins over WA: AW needs TM low, so a test-mode write takes the tap and no boost.

## The boosted rail and every PMOS on it

A VWL above VDD turns on any PMOS whose gate or n-well is at VDD and whose source or drain is on VWL.
These are:

| device | gate | n-well | in the boost |
|---|---|---|---|
| header XH, 16 um | HOFF, at VG = VWL | VDD | gate at VWL, so off; drain junction forward by the boost |
| tap switch XT, 8 um | SWB, at VG = VWL | VDD | gate at VWL, so off |
| 15 deselected drivers, 6 um hvt | SELB at VDDP | VDD | gate 0.2 to 0.3 V below the source; hvt keeps them off |
| selected driver | SELB low | VDD | on, it passes the boost to the wordline |
| VG switches and rail-select PMOS | | VG | wells follow VG, never below either source |

A first cut kept the header's and tap switch's gates at VDD. They then conduct backwards from VWL
and bleed the boost (R29). Taking the gates to VWL through VG removes that path. VG is switched to
VWL only once HOFF is already high, because charging the header gate from the rail would take about
30 fC from it. The n-well junctions at VDD see the boost as forward bias, 0.2 to 0.4 V, which passes
picoamperes.

## Sizing

The kick is a capacitance ratio and scales with VDD, so one capacitor cannot hold the rail under
1.98 V at the top of the specification's range and still give 0.1 V at 1.2 V (R28). WA is therefore
limited to 1.5 V, and the capacitor is sized between two rows: the selected wordline at least 0.1 V
above VDD at 1.2 V (target 0.15 to 0.25 V), and VWL at most 1.98 V at 1.5 V, every corner at 0 and
70 C.
