* Level shifter from vdd down to vddd

.subckt downshift in out vdd vddd vss

* complement of the input at vdd
XMPI inb in vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum-length logic
XMNI inb in vss vss sg13_hv_nmos w=0.5u l=0.45u       ; minimum-length logic

* thick-oxide pull-downs take the vdd gates, a thin-oxide latch holds vddd
XMNA x in vss vss sg13_hv_nmos w=1u l=0.45u           ; 3.3 V on its gate overpowers the latch
XMNB y inb vss vss sg13_hv_nmos w=1u l=0.45u          ; matched to XMNA
XMPA x y vddd vddd sg13_lv_pmos w=0.3u l=0.13u        ; minimum latch, weak against the pull-downs
XMPB y x vddd vddd sg13_lv_pmos w=0.3u l=0.13u        ; matched to XMPA

* output buffer on vddd, in phase with in
XMPO out x vddd vddd sg13_lv_pmos w=1u l=0.13u        ; drives the logic input and its wire
XMNO out x vss vss sg13_lv_nmos w=0.5u l=0.13u        ; drives the logic input and its wire
.ends downshift
