* cells/swt/rfpad.spice -- RF pad at the switch common port (antenna side).
* Geometry: 60 x 60 um TopMetal2 plate over the (slotted) Metal1 ground plane, h = 9.73 um (models/stack.tcl,
* from the kit ITF sg13g2_typ.itf). The kit's sg13g2_bondpad.lib is a placeholder (empty subckt 'bondpad'), so the
* pad is modelled with the project's own RLGC model as a 60 um wide, 60 um long TopMetal2 line section
* (models/lines.tbl row pad60): C = 281.5 pF/m x 60 um = 16.9 fF (13.4 fF parallel plate + edge fringe of the
* Hammerstad-Jensen model), series R_ac = 3.9 kohm/m x 60 um = 0.23 ohm (TopMetal2 + Metal1 skin-effect sheet
* resistance), G from tan_d = 0.001: pad Q about 16, loss < 0.05 dB at 75 GHz. Open-end fringe of the far edges
* is not modelled (about +2 fF by the usual 0.4 h end extension per edge: within the 20 % of the C).
* Ports: pad = the probe/bond landing, core = towards the switch (rfc), vss = ground plane.
*   Line instances (geometry check): Xpad  pad60  60  pad  core
.subckt rfpad pad core vss
Xpad pad core vss pad60 l=60u   ; the pad plate as a wide line section (own model)
.ends rfpad
