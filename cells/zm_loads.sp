* Wire loads of the array and the control lines, estimated from the cell pitch.
* Typed out by cells/loads.py; edit that script, not this file.
.param c_bl_cell=0.192f
.param c_wl_cell=0.45f
.param c_bl_wire=3.072f
.param c_wl_wire=7.2f
.param c_control_wire=8.64f
