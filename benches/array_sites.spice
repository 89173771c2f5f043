* PIXEL SITES
* A pixel on a row's taps with its photodiode, its own request pull-ups and its own ack driver. The
* periphery parts (pull-ups and level shifter) run from vdd_periphery and ground, not from the row.

* HELD
* In reset for the whole run; logi is its light in e-folds.
.subckt held_site vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
+ vdd_periphery vddd vb_pullup logi iph=2n
xphotodiode pd logi vss photodiode iph={iph}
xpixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss pixel
xpullup_on req_on_n vb_pullup vdd_periphery req_pullup
xpullup_off req_off_n vb_pullup vdd_periphery req_pullup
vhold hold 0 {vddd}
rhold hold ack_logic 1k
xack_shifter ack_logic ack vddd vdd_periphery 0 ack_shifter
.ends held_site

* QUIET
* Constant light, referred to its own vss tap, and released from reset at release.
.subckt quiet_site vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
+ vdd_periphery vddd vb_pullup iph=2n release=50u
vlight logi vss 0
xphotodiode pd logi vss photodiode iph={iph}
xpixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss pixel
xpullup_on req_on_n vb_pullup vdd_periphery req_pullup
xpullup_off req_off_n vb_pullup vdd_periphery req_pullup
vack ack_drive 0 pwl(0 {vddd} {release} {vddd} {release + 0.1u} 0)
rack ack_drive ack_logic 1k
xack_shifter ack_logic ack vddd vdd_periphery 0 ack_shifter
.ends quiet_site
