# Gain cell and buffer layout

The controlled-gain current follower `cgcf` and the output buffer `buffer` are drawn by the procedures `draw_cgcf` and `draw_buffer` of `layout/core.tcl`. Each fills a Magic cell of that name with instances of the kit's device generators (`sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`, and `rppd` with `bar 0` in the buffer) and wires them by hand-planned rows and tracks. The core's top places both cells twice, once in each element.

## Floorplan and wiring

Devices stand in rows. A channel between two rows carries horizontal Metal3 tracks, one per net, and every source, drain and gate reaches its track by a short vertical Metal2 stub. Tracks reached from the row below lie under those reached from the row above, so stubs from the two rows never meet. A net with more than one track gets a vertical Metal4 trunk. The trunks of the signal nodes (d1 to d4, p, z, n3, dp, a, b and s) run beside their own devices, and the others stand in a column on the left of the cell. The script stops with an error if a net needs a trunk that its table does not give, or if two stubs of different nets could cross.

The gain cell has four NMOS rows at the bottom, then the s source, the J sources and the pull-ups, then a row of PMOS devices with wells of their own, and at the top the four rows of the gain-cell diodes beside the four rows of the t50 pair and the t16, t8, t4 and t2 pairs. Every second of these top rows is flipped, so that two rows share one channel of gates and one of sources and drains. A diode reaches its net through the gate side, with its drains strapped to the gate bar. The capacitor XCS stands beside the bottom rows, and its plates join their trunks on Metal5.

The buffer has the NMOS row, the PMOS row with the input pairs in wells on t1 and t2, and a row of rppd segments. XRA and XRB are five 30 um segments each in series. XCC1 and XCC2 stand beside the resistors.

| group | placement |
|---|---|
| XMD1, XMD2 | 2 x 22 units of three 0.15 um fingers, alternating in four rows (ABAB, BABA, BABA, ABAB) |
| XMP3x, XMP4x | each DAC group alternating in its own well: t50 in four rows of five-finger units, t16 in two rows, t8, t4 and t2 as ABBA, t1 as AB |
| XMNSET, XMNSC, XMNSS, XMNSV | two halves each, crossed over two rows (SC SET SS SV, then SV SS SET SC) |
| XMJ1/XMJ2, XMNPD/XMNPO, XMNPDC/XMNPOC, XMN3D/XMN3O, XMPSD/XMPS | ABBA in one row |
| XMNM1A/B, XMNM2A/B, XMPI1A/B, XMPI2A/B (buffer) | ABBA in one row |

Every row of a narrow pair ends in a shorted dummy on the well net at each side. Every group of NMOS devices has a ptap ring on vss, and every PMOS group has an ntap ring in an N-well on its own body net (vdd, x, b, p, s, t50, t16, t8, t4, t2, t1 in the gain cell, and vdd, t1, t2 in the buffer). A ring that starts with a dummy is tied to it by Metal1. Only vss taps the substrate.

The 0.15 um fingers of the gain-cell diodes and the output pairs are drawn by the generator. Their gate contacts sit 0.45 um beyond the channel (`gate_to_polycont`), and the script lengthens their contact pads to meet the least Metal1 area. Devices with wide fingers are split into fingers of 4 to 9.3 um, exactly in parallel (XMP2 is 8 x 7.5 um and XMN2 8 x 5 um, for example).

## Ports

Every port is a Metal4 trunk that ends at the top edge of its cell and is labelled there as a port, in the order of the `.subckt` line. The cells have their lower left corner at the origin.

| cell | size | port positions at the top edge (x in um) |
|---|---|---|
| cgcf | 129.8 x 145.5 um | p 81.67, z 83.95, vcm 15.59, t50 14.89, t1 14.19, t2 13.49, t4 12.79, t8 12.09, t16 11.39, iset 10.69, nb 9.99, vdd 9.29, vss 8.59 |
| buffer | 61.0 x 78.3 um | in 9.99, vcm 9.29, op 8.59, on 7.89, nb 7.19, vdd 6.49, vss 5.79 |

## Building and checking

The procedures `draw_cgcf` and `draw_buffer` are part of layout/core.tcl, and `make gds` writes build/gds/core.gds with both cells as subcells. Magic leaves EXTBlock (111/0) out of the rppd cells, so `make gds` then runs `scripts/extblock.py`, which adds EXTBlock over every rppd body. Any GDS that holds rppd from Magic needs the same step.

To check the cells alone, write each cell out of Magic with `gds write` and keep a configuration of kind analog under `build/` that lists both:

    kind = "analog"
    kit = "ihp-sg13g2"

    [library]
    cells = ["cgcf", "buffer"]
    layout = "build/gds/{cell}.gds"
    schematic = "circuits/{cell}.spice"

`signoff extract CONFIG cgcf buffer` runs the match in seconds, and `signoff run CONFIG --only drc,lvs,pex` gives the drawn checks.

## Results

| cell | DRC (KLayout deck) | LVS | area | wiring |
|---|---|---|---|---|
| cgcf | 0 errors | match | 18890 um2 | 1685 fF in all |
| buffer | 0 errors | match | 4781 um2 | 407 fF in all |

The wiring loads the gain cell's diode nodes d1 and d2 with about 110 fF each, d3 and d4 with 63 fF, p with 38 fF and z with 16 fF. The p-to-z lag of `benches/review/cgcf_phase.sp` at 2.5 MHz, with the extracted cell in place of the schematic, is:

| corner | schematic | extracted | extracted B |
|---|---|---|---|
| tt | 1.09 deg | 2.97 deg | 0.980 (0.993 in the schematic) |
| slow | 0.96 deg | 2.57 deg | 0.975 (0.988) |
| fast | 1.34 deg | 3.64 deg | 0.983 (0.995) |

The extracted devices without their wiring give 0.86 deg at tt, so the wiring adds about 2.1 deg, mostly through d1 and d2 (0.9 deg each) and d3 and d4 (0.4 deg each). That is far beyond the 0.2 deg that the budget allows for layout parasitics at p and z, because the budget leaves out the diode nodes. The lead capacitor across R1 takes it back in the core (144 fF, doc/failures.rst). Fewer and wider units or more diode current would shorten it at the source. With 1.5 times iset and the DAC unit current, the bench with the extracted cell gives 2.33 deg at tt and 2.04 to 2.87 deg over the corners, for an estimated 0.35 mW more, which the 3 mW limit at tt does not leave room for. The lower B comes from the extracted devices themselves (0.985 without wiring) and is trimmed with the rest.
