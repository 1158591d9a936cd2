* Feedback divider, prescaler with swallow counter and DCO retimer
.subckt divider VDD VSS CKDCO DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P0 DIV_P1 DIV_P2 DIV_P3 CKD4 DIV_TC FB mis=0

* From reset, the first FB rising edge follows the (6 + S0)th CKDCO rising edge after
* DIV_RST falls, and every later one comes N edges after the one before.
Xprescaler VDD VSS CKDCO MC DIV_RST CKD4 prescaler mis={mis}
Xcounter VDD VSS CKD4 DIV_M DIV_S0 DIV_S1 DIV_RST MC DIV_TC swallow_counter mis={mis}
Xretimer VDD VSS CKDCO DIV_TC DIV_RST FB retimer mis={mis}

* Wire load
* The port nets take their wire capacitor from the level above, so each net carries one.
CMC MC VSS {1f*cap_scale}

.ends divider
