# Routed block

The demonstration block shows that the slices work as row cells in a placed and routed design. It holds four shift-register chains on one clock: four TGFF stages, four LRFF stages, four dual-threshold LRFF stages, and a mixed chain of six that alternates the three flip-flops (block/cinder_demo.v). OpenROAD places and routes it from our LEF and the kit's technology LEF (block/flow.tcl), Magic streams its GDS from the routed DEF with each cell's own layout (scripts/block_gds.tcl), and the sign-off's routed check runs DRC and LVS on that GDS. `make block` builds it, and `make test` builds it from a clean tree before the sign-off.

## Floorplan

The core is ten rows of the cinder_bit site, 112 sites (38.08 um) wide, with a margin of one bit pitch on every side, so the die is 44.88 x 40.80 um. Rows alternate N and FS from the bottom, as in the rule table, so neighbouring rows share a rail and an n-well. The 18 flip-flops cover 589.6 um2 of the 1294.7 um2 core (45.5 %).

| Step | Command | Notes |
|---|---|---|
| end-caps | place_endcaps | cinder_endtap at both ends of every row (`-left_edge`, `-right_edge`) |
| tracks | make_tracks | the kit's sky130_fd_sc_hd tracks (met2 at 0.46 um), which the router reaches the 0.34 um pin grid from |
| placement | global_placement, place_pins, detailed_placement | a first pass without the pins, then the pins on met3 (left and right) and met2 (top and bottom), then a second pass |
| power | pdngen | met1 rails on every row boundary, one met4 strap for each supply, block pins on the straps |
| filler | filler_placement | cinder_fill_8, _4, _2 and _1 in every gap |
| routing | global_route, detailed_route | signal routing on met1 to met4, router seed 1 |

The two met4 straps sit over the end-cap columns, VPWR on the left and VGND on the right, and reach down to every rail of their own supply through via stacks. We put them there because a strap across the rows would drop its via stacks onto the flip-flops' met2 spines and pins, which the stacks' met2 pads can't clear. The end-cap has no met2, so its column is the one place in a row where a stack meets nothing. One strap for each supply is enough for a block this small.

Every cell's LEF gives each signal pin on met2 alone and puts the pin's li1 and met1 under OBS (Magic's `lef write -toplayer`). With li1 and met1 listed as pin shapes, the router landed on li1 inside the cells in an early trial.

## Filler

A gap of one to three sites between two slices leaves their n-wells 0.34 to 1.02 um apart, under the kit's 1.27 um n-well spacing (nwell.2a). The fillers close every gap with an n-well and both rails. The one- and two-site fillers take their n-well 0.25 and 0.08 um past each side, to the least n-well width of 0.84 um (nwell.1), so that each passes DRC alone. In a row that n-well merges with the neighbours'.

The planted fault no_filler (tests/faults/no_filler.patch) routes the block without filler placement. In the sign-off's fault run of `make test` it fails the routed check on Magic's DRC with 9 nwell.2a and 15 hvi.5 places in the gaps, and a probe run of the same change outside the sign-off also showed 15 nwell.2a places in KLayout's deck.

## Figures

From `make test` at commit 6e7787d on an 8-core machine with OpenROAD 26Q2:

| Figure | Value |
|---|---|
| instances | 128: 18 flip-flops, 20 end-caps, 90 fillers (60 of eight sites, 8 of four, 16 of two, 6 of one) |
| signal wire | 216 um, on met2 (74 um), met3 (131 um) and met4 (9 um), 42 vias |
| router violations | 17 after the first pass, 0 after the fourth |
| run time | about 20 s for place, route and stream-out, about 11 s for the routed check and 33 s for the two planted faults, one of which routes the block again |

The routed check reports 420 devices matched by LVS and no violation in Magic's or KLayout's DRC. It does not judge the block's timing, antennas or density. The flow reads no Liberty, so OpenROAD places and routes it without timing, and no timing analysis of the block is part of `make`. The clock-spine driver will join the block when it is drawn.
