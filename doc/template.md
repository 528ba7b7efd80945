# Slice template

A slice is drawn as runs of shared diffusion with the nfets in the lower band and the pfets in the upper band, gates running vertically in poly. Each cell script lists its runs left to right, column by column: a diffusion column names the net it carries in the nfet row and in the pfet row, and between two columns sits a gate with its nfet and pfet. It then lists its met1 wires, each a net at a height with the gates, links and pins it joins. layout/place.tcl turns that into coordinates from the rule table (rules/template.tcl), and layout/draw.tcl paints them in Magic. The same code is run by the unit tests without Magic.

A column that carries one node in both rows is a link: its li1 strap runs from the nfet contacts through the band to the pfet contacts. A column tied to VGND below and VPWR above is a supply column, strapped to the rails in li1 and absent from the band. Gate contacts sit in the band, and li1 runs from each to the mcon of its met1 wire. Met1 is kept for the wires that cross several columns, and met2 for the spines and the pins.

## Pitches

The distance from a column to the gate beside it comes from the rule table, so the gate pitch follows the neighbours.

| Case | Distance or pitch (um) | Set by |
|---|---|---|
| gate beside a supply column | 0.23 | half the kit's contacted pitch (licon.1, licon.11) |
| unequal widths across a supply column | 0.475 | poly.7 on the taller diffusion, then poly.4; the contact spans the shorter device |
| unequal widths across a node column | 0.505 | as above, with the contact spanning the taller device |
| across a diffusion break | 0.98 | end contacts, licon.5a and difftap.3 |
| gate contact beside a link | 0.34 | li.1 and li.3 between the contact's li1 and the link (review finding D1) |
| pair too wide to stack its contacts | 0.48 | licon.8 pad and poly.2, contacts side by side (D3) |

A shared gate with a link on one side and a supply column on the other has its contact pad moved off the gate line toward the supply column, as far as poly.2 allows to the neighbouring gate line (stacked contacts) or pad (side by side). The gate then sits that much closer to the link, 0.285 um instead of 0.34 um beside a stacked pair at 0.475 um. The pad still covers the gate line, so no poly jog is drawn.

Two gates beside one supply column stack their contacts when both pairs keep Wn + Wp within 1.62 um, with the contacts 0.54 um apart. A wider pair is drawn at 0.48 um with its contacts side by side. That costs 0.005 to 0.02 um where a split into two fingers would cost a gate pitch, so the drawing procedures have no finger split yet.

Met1 wires sit on the 0.34 um track grid where their pads are far apart in x. Where two wires' mcon pads line up, the wires are 0.37 um apart (a 0.23 um pad and m1.2), so the transmission gates' clock wires are at 0.51 and 0.88 um below the band and 2.52 and 2.89 um above it.

## The TGFF

cinder_tgff_1b has two runs. The first holds the first clock inverter, the input inverter, the master and the slave (CKB, VGND, DB, MA, MF, VGND, MB, SA, SF, VGND and SB), and the second holds the second clock inverter and the output inverter (CKI, VGND and Q). One break is the least, because CKB, CKI, SB and Q each end a diffusion path. This order puts Q at the right side, D and CLK next to their pins on the left, and SB next to MN12 across the break.

The cell is 9.18 um wide (27 sites, 31.21 um2) against a budget of 28 sites, and the drawing at 0.76 um was 12.24 um (41.62 um2). Its diffusion ends at 8.83 um, and the side margin brings that to 9.15 um. 26 sites would need 0.31 um less. The width adds up as follows.

| Part | Width (um) | Set by |
|---|---|---|
| tap column and its space | 0.93 | tap_left, tap_width and difftap.3 |
| 16 gate sides beside a link | 5.13 | li.1 and li.3: eleven at 0.34, four at 0.285 and one at 0.25 where the contact pad has moved off the gate (poly.2), against 0.23 at the contacted pitch |
| 8 gate sides beside a supply column | 2.00 | 0.23 each, with 0.045 for three unequal pairs (poly.7, poly.4), 0.02 for the MN10 and MN9 pair (pad pitch) and 0.11 for MN2, whose CKB li1 runs down past VGND (li.3) |
| four diffusion ends | 0.50 | licon.5a past the end contacts |
| the break | 0.27 | difftap.3 |
| right side margin | 0.32 | side_margin (implant spacing to a neighbour) |
| rounding to the site | 0.03 | the 0.34 um site |

The link clearance costs 1.45 um against the contacted pitch, so it is the rule that sets the width. Most of it sits at the four transmission gates, whose halves stand between two links on both sides. The kit's dfxtp_1 avoids that by staggering the nfet and pfet halves of its clocked stages, which the drawing procedures do not do yet.

The clock inverters are smaller than on the old drawing (MN1 0.64 and MP1 0.95 um against 0.84 and 1.26 um, MN2 0.42 and MP2 0.63 um against 0.64 and 0.95 um), because the clock wires are about half as long. The CLK charge per rising edge over VDD, both drawings extracted and run in one ngspice session at tt_025C_1v80, is 3.87 fF for the old drawing and 3.17 fF for the dense one (`make clock-charge OLD=...`, with the old netlist extracted at commit 96db364 and the dense one at commit 3d4ac19). tests/charge.test holds both figures between the intrinsic gate charge of MN1 and MP1 and twice it, which is the hand check of this measure.

The smaller clock inverters cost speed. The sizing sweep was run again on the dense drawing and moved MP9 to 1.26 um, MN12 to 0.84 um and MP12 to 1.18 um, two of them at the band limits (TGFF sizing report). The recheck then reads 307.0 ps rise and 310.4 ps fall at tt_025C_1v80, against 286.6 and 284.1 ps for the old drawing in its recheck at commit 96db364, and 1.87 % worst imbalance over the five corners of the 5 % row and 2.42 % at the skewed corners (TGFF balance on the drawn cell).

The end-cap reads only the tap column, the rails and the side margin from the rule table. None of these moved, so it is unchanged.

## The LRFF

cinder_lrff_1b and cinder_lrffdt_1b share one floorplan (layout/lrff_floorplan.tcl): one order of devices, one set of wires and one width, with the implants painted in the dual-threshold cell alone. Each cell gives the floorplan its own split of its wide pfets into fingers, so device positions differ by up to 0.04 um between the two. Both are 11.22 um wide (33 sites, 38.15 um2) against the budget of 24 sites (8.16 um), and both stay on the pending list with that width. Before the redraw at the swept widths they were 9.86 um (29 sites, 33.52 um2). Numbers below come from the placement code's plan of the drawing at commit 042ed72, except where a commit is named.

The LRFF's nfet and pfet networks do not pair up the way an inverter-based design's do. The nfet network has 13 devices and six odd nodes, so it needs at least three runs. The pfet network has 10 devices and eight odd nodes, so it needs at least four. The drawing uses three runs:
- The input inverter, the master with its footer (G) and the clocked pull-up network down to Y.
- The write and keeper stack from X down to F9 and MN9's own footer MNF9, which ends the run's nfets on VGND. MNY's footer MNF stays in the first run, so F and F9 are apart.
- The keeper inverter and the output inverter, so that Q ends at the right side.

The template gained what that needs:
- **One-row gates.** A gate may hold a device in one row only. Where the other row has diffusion on both sides, the columns keep 0.52 um (column_break: licon.5a and difftap.3). A column net of `-` leaves a row without diffusion. A link with no device in a row runs on as a strap, which is how the X column that starts the second run reaches the pfet row.
- **Split gates.** An nfet and a pfet on one gate line that take different gate nets are drawn as two poly halves with two contacts. The gates beside a split gate keep the pad pitch (0.48 um), because no height clears both of its contacts. The LRFF has four split gates: MNM/MP2, MNW/MP3, MN9/MPS and MNF9/MP3.
- **Fingers.** A device may be drawn as parallel devices of its own (the spec's fingers key: a count, or the widths in order), named NAME.1, NAME.2 and so on. LVS merges them again as parallel devices, and the sweep and recheck decks take them as one device whose fingers must add up to the schematic's width. A split gate needs its two contacts 0.54 um apart between the diffusions, at least 0.275 um above a 0.42 um nfet and 0.32 um below the pfet, so on the implant band a pfet in a split gate can be at most about 1.10 um wide. MP3 and MPS at the swept 1.26 um are therefore drawn in two fingers of 0.63 um: one stays in its split gate, and the other goes to an end of the second run: MPS.2 alone in the pfet row at its start, and MP3.2 at its end in a split gate over MNF9. In the dual-threshold cell MPS is 0.42 um in its split gate and 0.63 um alone, because a lone finger of 0.525 um has a strap that stops 0.02 um short of S's wire, and MP2 at 1.26 um is two fingers of 0.63 um, the second on MN2's gate line (both take DB). The LRFF keeps MP2 whole at 0.84 um in its split gate: two fingers of 0.42 um leave the Y strap beside MN2 short of Y's wire, which LVS found on a first drawing. The redraw moved the LRFF's last diffusion edge from 9.40 to 10.605 um, four sites, most of it for the two lone fingers.
- **Threshold pitch.** The floorplan names the dual-threshold cell's implant groups. Wherever the group changes along a row, both cells keep the threshold pitch: 0.565 um for nfets (lvtn.4b and lvtn.3b) and 0.51 um for pfets (hvtp.3 and hvtp.4). Before the redraw this cost 0.23 um of diffusion (9.47 um with the groups and 9.24 um without, drawing of commit 0a2820e), and the cell rounded up to 29 sites either way. On the redraw the LRFF's plan without the groups ends at 10.375 um, 32 sites, and with them at 10.605 um, 33 sites. The LRFF keeps them so that both cells keep one width.
- **Implant band.** A floorplan with implant groups steps its diffusion bands in from the rails, to 0.37 um and 3.03 um. The LVTN and HVTP that Magic grows 0.18 um past the devices then stay 0.38 um from those of a mirrored neighbour across the rail (lvtn.2 and hvtp.2). At the template's 0.32 um and 3.08 um, the abutment check found 28 hvtp.2 and 5 lvtn.2 violations in the stacked array.
- **Met2 crossings.** The band holds three met1 tracks. The LRFF's gate nets cross each other more than that allows: at MNW/MP3 and MN9/MPS, M and Y swap between the low and high contacts. So CLK, M, Y, MB and S cross the cell on met2, and each drops to its contacts at their own heights. MPS.2 takes Y from the low met1 wire to MNW. CLK's met2 on the high track can't pass the M and Y drops at MP3.1 and MPS.1, so MNF9 takes CLK on its low contact from a second met2 wire at 2.95 um, above the band, and MP3.2 takes M on its high contact through met1 from a via just right of that drop. The architecture keeps met2 for the spines, the pins and the few long crossings. These crossings stay right of the CLK spine and left of the Q pin.
- **Poly joins.** MN6 takes its gate through a poly strip to MP3's contact, and MNK to MN12's. Their own pads would sit closer than poly.2 to a contact of the same net.

The dual-threshold cell paints nfetlvt over MNY, MNF, MN9, MNF9 and MN12 and pfethvt over MP1, MP2, MP6, MP4, MP5, MP7 and MPK. These are the device types the LRFF study fixed. The placement spaces by the groups in both cells, and only this cell paints them. The planted fault dt_device_fast drops MP6 from the painted list, which is a slip in the layout source alone, and lvs catches it.

Drawn and extracted, the LRFF is slower than its schematic. The CDL carries no diffusion areas, and the drawing adds junction and wire capacitance. In the balance deck at a 1 ns period, the drawn cell read 290.9 ps rise and 273.9 ps fall at tt_025C_1v80 (extracted at commit 6516036), against 154.5 and 152.9 ps for the schematic in the same deck. At ss_100C_1v60 the master does not write a 1 in 0.5 ns of CLK low, where the schematic does. The balance deck now runs every cell after 3 ns of CLK high and 3 ns of CLK low, where the recheck reads 244.3 ps rise and 281.9 ps fall at tt_025C_1v80. The worst imbalance is 16.78 % at tt_125C_1v80 and 21.51 % at fs_025C_1v80 (LRFF balance on the drawn cell, commit 1353786), and these rows stay on the pending list.

The sweep on the extracted netlist picked MPS and MP3 at 1.26 um (LRFF sizing report), and the dual-threshold cell's sweep picked MP3 and MP2 at 1.26 um and MPS at 1.05 um. The floorplan of commit 1353786 couldn't draw them: each split gate's contact sat at a height set for those widths, and MPS stopped at 0.88 um, MP3 at 0.89 um and MP2 and MP5 at 0.84 um before a contact left its window. The redraw with fingers draws every picked width. A floorplan with no split gate at all was also tried in the placement code's plan: pairing MNW with MPS, MN9 with MP3 and MN2 with MP2, each on one gate net, places in 29 sites. But every gate of its second run then stands beside a 1.26 um pfet, which leaves each contact between 1.065 and 1.45 um, and S and F each end on two straps in different rows. No set of wires for it was found, and it was not drawn.

With MN9's own footer the drawn cells read 13.75 % worst for the LRFF and 14.98 % for the dual-threshold cell (commit 88eecfd), against the 6.33 % and 2.81 % that the sweeps read at their picks. Those sweeps scaled each device in place on the netlist of an older drawing, so they could not see the wiring of the redraw, whose lone fingers sit apart from their partners, nor MNF9, whose small F9 node makes the rise faster than it was through the shared F. Sweeps of the drawn netlists then widened MNY to 0.84 and 0.70 um and narrowed MP6 to 0.42 and 0.49 um (the sizing reports). To draw MNY that wide, its gate contact moves up to 1.60 um and the gate pitch beside MNF, now of unequal width, moves the second and third runs 0.045 um right, with Y's met2 strap and the M and S vias moved with them; both cells keep 33 sites. The recheck of those cells (commit 7011a32) reads 7.22 % worst for the LRFF (tt_125C_1v80) and 7.60 % for the dual-threshold cell (ss_100C_1v60), within 5 % at ff_n40C_1v95 and tt_n40C_1v80, and the skewed rows pass at 10.72 % and 10.90 % (fs_025C_1v80). The fall is the slow edge at every corner. MPS and MP3 sit at 1.26 um, the width that one device can take in the cell's height; with fingers they could be wider, and no sweep has lifted that bound.

Not done:
- The placement code does not stagger the nfet and pfet halves.
- A lone finger's contact does not move toward a column that has no strap at the contact's height, as a shared gate's pad does toward a supply column. Moving MPS.2's would bring the gate closer to the X link; the LRFF needs 0.045 um less diffusion, and the dual-threshold cell 0.035 um, for 32 sites.
- It has no router. The LRFF floorplan file sets every met1 and met2 height and every contact height itself. Those values were changed one at a time until the placement code's spacing check passed, and then Magic's DRC.
