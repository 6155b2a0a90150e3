* Level shifter from vddd up to vdd

.subckt upshift in out vdd vddd vss

* complement of the input at vddd
XMPI inb in vddd vddd sg13_lv_pmos w=0.6u l=0.13u     ; thin oxide, full drive at 1.08 V
XMNI inb in vss vss sg13_lv_nmos w=0.3u l=0.13u       ; thin oxide, full drive at 1.08 V

* thick-oxide pull-downs driven at vddd against a long cross-coupled latch
* At slow the pull-downs see 1.08 V against a Vt near 0.64 V, so they are
* wide and the latch is long to keep its current a tenth of theirs.
XMNA x in vss vss sg13_hv_nmos w=4u l=0.45u           ; wide, 0.4 V of overdrive at slow
XMNB y inb vss vss sg13_hv_nmos w=4u l=0.45u          ; matched to XMNA
XMPA x y vdd vdd sg13_hv_pmos w=0.5u l=2u             ; long, weak against XMNA
XMPB y x vdd vdd sg13_hv_pmos w=0.5u l=2u             ; matched to XMPA

* output buffer on vdd, in phase with in
XMPO out x vdd vdd sg13_hv_pmos w=1u l=0.4u           ; drives one DAC switch input
XMNO out x vss vss sg13_hv_nmos w=0.5u l=0.45u        ; drives one DAC switch input
.ends upshift
