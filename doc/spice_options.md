# Simulator options

Every deck of ours and signoff's re-simulation share one options string:

    gmin=1e-15 abstol=1e-14

It goes into the [spice] table of the sign-off configuration as `options`, and our scripts read it from there with `cinder::spice_options`.

## Why the defaults are not good enough

ngspice puts gmin across every junction and takes abstol as the smallest branch current it resolves. Their defaults (1e-12 S and 1e-12 A) are a floor of about 1.8 pA per junction at 1.8 V. That is more than a whole off device draws at -40 C, so at the default options the leakage we report would mostly be the simulator's floor. The options are chosen so that both floors sit at least ten times under the smallest leakage state we report.

## Smallest leakage state

Leakage is reported per cell in pW in the eight CLK, D and Q states, as the power drawn from VPWR and from the CLK and D sources at a DC operating point. The states below are named cCdDqQ (c1d0q1 is CLK high, D low, Q high). Each copy of the cell is steered into its state with nodesets on the storage nodes, and the run fails if Q is not at its rail. This run used the TGFF schematic with the sizes of its current CDL and floors far below anything of interest (gmin=1e-18 abstol=1e-18).

| Corner | c0d0q0 | c0d0q1 | c0d1q0 | c0d1q1 | c1d0q0 | c1d0q1 | c1d1q0 | c1d1q1 |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1501.7 | 1673.8 | 1436.0 | 1223.1 | 1578.4 | 1134.2 | 1785.7 | 1300.1 |
| ss_100C_1v60 | 8164.1 | 9391.6 | 8571.6 | 6970.3 | 8445.8 | 6081.4 | 9998.0 | 7251.3 |
| ff_n40C_1v95 | 366.5 | 386.3 | 324.4 | 287.0 | 387.4 | 280.7 | 425.1 | 315.0 |
| tt_n40C_1v80 | 19.0 | 15.2 | 22.3 | 17.4 | 18.8 | 12.7 | 23.6 | 17.5 |
| tt_125C_1v80 | 159147.2 | 177658.2 | 160483.3 | 133693.1 | 170239.8 | 128167.1 | 196979.7 | 144786.0 |
| sf_025C_1v80 | 183.8 | 194.1 | 160.4 | 146.0 | 202.3 | 153.4 | 216.7 | 164.8 |
| fs_025C_1v80 | 8621.5 | 9705.4 | 9932.0 | 7642.5 | 8751.3 | 6729.9 | 11002.7 | 7772.5 |

All figures are in pW. The smallest state is c1d0q1 at tt_n40C_1v80, 12.71 pW, which is 7.06 pA from VDD. At that corner the cell's leakage is set by its off pfets.

The schematic has no drain and source areas, so it carries no junction leakage. The extracted netlist will leak more, never less, so the smallest state found here is the one the floors must clear.

## Floors against the smallest state

| Options | Floor per junction at 1.8 V | abstol | Cell, c1d0q1 at tt_n40C_1v80 | Over the tight run | Margin |
|---|---|---|---|---|---|
| defaults | 1.8 pA | 1 pA | 64.55 pW | 51.84 pW | 0.2 times |
| gmin=1e-14 abstol=1e-13 | 18 fA | 0.1 pA | 13.23 pW | 0.518 pW | 25 times |
| gmin=1e-15 abstol=1e-14 (chosen) | 1.8 fA | 10 fA | 12.76 pW | 0.052 pW | 240 times |
| gmin=1e-18 abstol=1e-18 (tight) | | | 12.71 pW | | |

The margin is the smallest state divided by what the floors add to it. abstol had no visible effect on these DC operating points, but as a current floor it must clear the state too (10 fA against 7.06 pA).

The one-device run shows the same floors on single devices at tt_n40C_1v80, each W=0.42 um and L=0.15 um, off, with VDS = VDD (gate, source and bulk at the rail).

| Options | nfet_01v8 off current | pfet_01v8 off current |
|---|---|---|
| defaults | 1.810 pA | 2.977 pA |
| gmin=1e-14 abstol=1e-13 | 0.028 pA | 1.195 pA |
| gmin=1e-15 abstol=1e-14 (chosen) | 0.0118 pA | 1.179 pA |
| gmin=1e-18 abstol=1e-18 (tight) | 0.0101 pA | 1.177 pA |

Under the defaults the nfet reads the gmin floor across its drain junction (1e-12 S at 1.8 V) rather than its own 10 fA. Even the chosen floors move a lone nfet by 17 % at this corner. That does not matter for the cell figures, because every state holds off pfets drawing about 1.2 pA each, but it is why we do not go looser.

## Why one decade tighter than the TGFF needs

gmin=1e-14 with abstol=1e-13 already clears the TGFF's smallest state 25 times. We take one decade more because the dual-threshold LRFF is designed to leak less than the TGFF. Its slow pfets are pfet_01v8_hvt, and off pfets are what sets the TGFF's leakage at this corner. Its smallest state is not known yet, and the looser set would fail the factor of ten for any state under about 5 pW. When the dual-threshold cell's leakage run exists, its smallest state must be checked against the 0.052 pW that the chosen floors add here.

## Convergence

The tighter floors did not cost convergence. One TGFF transient at tt_n40C_1v80 (chosen sizes, 50 ps clock transition, 5 fF on Q, 1 ps time step limit) gives a rise of 153.262 ps and a fall of 158.888 ps under both the chosen options and the defaults (schematic, so without the wiring of the drawn cell). The whole sizing sweep (262 sizing points at five corners, 35 ngspice sessions) ran with the chosen options without a convergence failure.

Every run folder also holds the PDK's ngspice init file, which selects HSPICE compatibility. That is not part of the options string, but our decks and signoff's should both run with it, because the kit's init file asks for it so that ngspice treats W and nf the way the models expect.

## How it was made

The leakage table, the floor comparison, the one-device figures and the transient come from one run on 2026-12-19 from the project root, with PDK_ROOT pointing at the PDK:

    tclsh sizing/leakage_floor.tcl -options "gmin=1e-15 abstol=1e-14" -looser "gmin=1e-14 abstol=1e-13"

The defaults rows come from the same decks with an empty `.option` line. Work files go to build/sizing/floor/.
