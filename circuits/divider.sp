* Feedback divider, prescaler with swallow counter and DCO retimer
.subckt divider VDD VSS CKDCO DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 CKD4 DIV_TC FB mis=0

* From reset, the first FB rising edge follows the (F0 + P)th CKDCO rising edge after DIV_RST
* falls, with F0 = 6 + S0 and P = DIV_P3:0, and every later one comes N = 4M + S edges after the
* one before. DIV_P1:0 delays the prescaler's release by whole DCO periods and DIV_P3:2 holds the
* counter for whole prescaler cycles of four. P must be static while DIV_RST is high.
Xprescaler VDD VSS CKDCO MC DIV_RST DIV_P0 DIV_P1 CKD4 prescaler mis={mis}
Xcounter VDD VSS CKD4 DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P2 DIV_P3 MC DIV_TC swallow_counter mis={mis}
Xretimer VDD VSS CKDCO DIV_TC DIV_RST FB retimer mis={mis}

* Wire load
* The port nets take their wire capacitor from the level above, so each net carries one.
CMC MC VSS {1f*cap_scale}

.ends divider
