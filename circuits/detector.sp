* Phase detector: zero-blind-zone PFD and arbiter
.subckt detector VDD VSS REF FB PFD_RST LATE mis=0 det_wire=1

Xpfd VDD VSS REF FB PFD_RST UP DN pfd mis={mis} cw={0.15f*det_wire}
Xarbiter VDD VSS UP DN LATE arbiter mis={mis} cw={0.15f*det_wire}

* wire loads between the blocks
* det_wire scales the wires inside the pfd and arbiter, UP and DN here, and REF and FB where they
* are placed, at the level that owns them.
Cup UP VSS {1f*det_wire*cap_scale}
Cdn DN VSS {1f*det_wire*cap_scale}

.ends detector
