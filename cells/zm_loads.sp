* Wire loads: bitline and wordline from the extraction of the drawn array (cells/wire_loads.py),
* control lines estimated from the drawn cell pitch.
* Typed out by cells/loads.py; edit that script, not this file.
.param c_bl_wire=5.888f
.param c_wl_wire=27.45f
.param c_control_wire=8.928f
