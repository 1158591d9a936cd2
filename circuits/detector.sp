* Phase detector: zero-blind-zone PFD and arbiter
.subckt detector VDD VSS REF FB PFD_RST LATE mis=0 cw_det=0.15f

Xpfd VDD VSS REF FB PFD_RST UP DN pfd mis={mis} cw={cw_det}
Xarbiter VDD VSS UP DN LATE arbiter mis={mis} cw={cw_det}

* wire loads between the blocks
Cup UP VSS {1f*cap_scale}
Cdn DN VSS {1f*cap_scale}

.ends detector
