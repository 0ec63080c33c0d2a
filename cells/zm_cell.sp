.subckt zm_cell BL BLB WL VDD VSS
XL BL WL QB Q VDD VSS zm_half
XR BLB WL Q QB VDD VSS zm_half
.ends
