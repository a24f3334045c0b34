# rakebaseband: switched-capacitor baseband biquad on SKY130

rakebaseband is a fully differential switched-capacitor Butterworth lowpass biquad for the baseband of a
low-IF receiver, on SKY130 at 1.8 V. It is an LDI loop of two integrators with its -3 dB corner at fs/20.
Range H clocks at 20 MHz for a 1 MHz corner, and range L at 5 MHz for a 250 kHz corner with the OTA bias
cut to a quarter. Both integrators use a single-stage class-AB folded-cascode OTA whose input also drives
the gates of its NMOS and PMOS folded current sources through floating MIM capacitors, which raises the
DC gain and the bandwidth by (1 + gm3/gm1 + gm9/gm1) and frees slewing from the tail current ("A new
class AB folded-cascode operational amplifier", Section 3).

Every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and
the power-up controller is SystemVerilog. The whole-filter benches run the controller inside ngspice as
XSPICE digital gates that Yosys maps from the same RTL (`make gates`). The OTA core is drawn by a gdstk
script (`make layout`), and every bench that holds an OTA simulates its extracted netlist. A
charge-domain model in Python, whose parameters come from block simulations at each corner, gives the
-3 dB corner and long spectra that the transistor benches cannot reach in CI.

## Block diagram

```
  inp/inn ──► [ integrator 1: ota + cmfb ] ──v1──► [ integrator 2: ota + cmfb ] ──┬──► outp/outn
                  ▲   C1 in, CA feedback          C3 in, C4 damping, CB feedback │
                  └──────────────── C2 (delayed, non-inverting) ─────────────────┘
  p1 p1d p2 p2d ──► [ clkbuf x4 ] ──► phases and complements to every switch
  p1d p2d ──► [ clkboost x2 ] ──► boosted nfet gates of every mid-rail switch (p1g, p2g)
  clk rst_n rng_in ──► [ biquad_ctrl, buf_2 x3 ] ──► pu, pug, rng ──► [ clkbuf x3 ]
  rng, pug ──► [ bias ] ──► vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi ──► both OTAs and CMFBs
  vcm (0.9 V) ──► CMFBs, signal-side resets, outputs during pu
```

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, steady from the last reset |
| inp, inn | input | 800 mVpp differential full scale, common mode 0.9 V |
| outp, outn | output | common mode 0.9 V, drives 1 pF per side |
| vcm | input | 0.9 V reference |
| p1, p1d, p2, p2d | input | non-overlapping phases and their delayed copies for bottom-plate sampling |
| clk | input | controller clock, the same net as p1 |
| rst_n | input | asynchronous reset, active low |
| rng_in | input | static range select, 0 for H and 1 for L |

## Results

Every locked row of the specification and the project's own rows, from `signoff run
signoff/biquad.toml` in ngspice 45 (build/signoff/biquad/spec/table.md). Every bench that holds an OTA
runs on the OTA extracted from its layout (capacitance only, fingers merged), and every other block is
simulated from its schematic. The switch rows and bias_start_us come from benches without an OTA, so
they are schematic figures. The worst figure is the one nearest its limit over the four corners (tt;
ss_cold at 1.62 V and -40 C; ss_hot at 1.62 V and 85 C; ff_hot at 1.98 V and 85 C) and over both ranges
where the row has both. The model rows come from the behavioural model (model/), whose parameters are
block simulations with the extracted OTA at the same corner, and the controller rows from its own bench
and the OpenROAD flow. Pending rows are listed with their reasons in signoff/pending. doc/datasheet.md
gives every row with its source and the OTA's own figures at each corner.

| Row | Limit | Worst figure | OTA or source | Status |
|---|---|---|---|---|
| filter_gain_typ | 250 kHz gain within ±0.5 dB, tt | 0.093 dB | extracted | met |
| filter_thd_typ | THD at most -60 dBc, tt | -104.6 dBc | extracted | met |
| filter_gain | 250 kHz gain within ±0.5 dB | 0.096 dB, ss_cold | extracted | met |
| filter_thd | THD at most -60 dBc | -76.8 dBc, ff_hot | extracted | met |
| settle_h | 0.1% settling at most 20 ns, H | 18.7 ns, ss_hot | extracted | met |
| settle_l | 0.1% settling at most 80 ns, L | 43.8 ns, ss_hot | extracted | met |
| ota_gain | plateau gain at least 55 dB | 69.7 dB, ff_hot H | extracted | met |
| ota_gain_mismatch | at least 55 dB in 8 samples | 73.2 dB, tt H | extracted | met |
| pm_diff | at least 55° | 79.3°, ss_cold H | extracted | met |
| pm_cmfb | at least 50° | 79.9°, ff_hot H | extracted | met |
| startup_bias | bias within 5% at most 2 us after a 10 us supply ramp, rst_n released at its end | 0.45 us, ss_cold H | extracted | met |
| startup_cm | output common mode within 50 mV, 2 us after a 10 us supply ramp, rst_n released at its end | 32.9 mV, ff_hot L | extracted | met |
| startup_gates | floating gates within 10 mV, 2 us after a 10 us supply ramp, rst_n released at its end | 8.25 mV, ss_cold H | extracted | met |
| noise_h | at most 150 uV, 1 kHz to 1 MHz (estimate from .noise and kT/C by the half-cycle charge recursion) | 121.2 uV, ff_hot | extracted | met |
| power_h | at most 3.0 mW, tt, H | 2.73 mW | extracted | met |
| power_l | at most 0.9 mW, tt, L | 0.849 mW | extracted | met |
| model_corner_h, model_corner_l | fs/20 within 5% | 982.3 kHz (ff_hot) and 245.65 kHz (ff_hot) | model | met |
| model_agreement | model minus transistors within ±0.3 dB | -0.0040 dB, ss_cold | model and extracted OTA | met |
| ctrl_bench, ctrl_reset | no failed check, no unknown output | 0 failures, 0 unknown outputs | logic | met |
| flow_setup_slow, flow_hold_slow | no negative slack, ss_n40C_1v60, 5% derate | setup 37.31 ns, hold 0.70 ns | logic, with the SPEF read back | met |
| flow_setup_fast, flow_hold_fast | no negative slack, ff_n40C_1v95, 5% derate | setup 39.10 ns, hold 0.20 ns | logic, with the SPEF read back | met |
| flow_route | no routing violation | 0 | logic | met |
| slew_ratio (stretch) | at least 6 | 1.69, ss_hot | extracted | unmet |
| offset (stretch) | within ±10 mV, 3 sigma of 12 samples | 6.38 mV (band -6.29 mV to 6.38 mV), tt H | extracted | met |
| tone_output_dc, tone_output_dc_90 (project) | output DC within ±1 mV with the tone through power-up, at 0° and 90° | -0.39 mV and 0.24 mV, ss_hot | extracted | met |
| range_change_cm (project) | at most 50 mV after H to L at 20 MHz | 29.0 mV, ff_hot | extracted | met |
| range_change_gates (project) | at most 10 mV after H to L at 20 MHz | 1.38 mV, ff_hot | extracted | met |
| flow_parasitics (project) | no loaded controller driver without parasitics | 0 | logic | met |
| bias_start_us (project) | bias alone within 5% at most 2 us after the ramp | 0 us at every corner | schematic, no OTA | met |
| switch_gate_channel (project) | on-state gate to channel at most 1.98 V | 1.81 V, ff_hot | schematic, no OTA | met |
| switch_off_terminals (project) | off-state terminal pairs at most 1.98 V | 2.057 V, ff_hot | schematic, no OTA | pending, out of reach after three recorded attempts |
| switch_junction_forward (project) | junction forward bias at most 0.3 V | 0.148 V, ff_hot | schematic, no OTA | met |
| switch_nonoverlap (project) | boosted edges at least 0 ns clear of the other phase | 0.82 ns, ss_cold | schematic, no OTA | met |

A faster ramp (100 ns at ss_cold in H) fails the gate and common-mode rows, in a copy of the start bench run outside CI with the OTA extracted (note on start-up after a fast supply ramp).

The OTA's own configuration, signoff/ota.toml, judges the layout and holds ota_gain on the extracted
OTA (69.7 dB at ff_hot in H, the same figure as above). It gives SIGNOFF PASS.

The mid-rail switches take their nfet gates from two boosted lines, which is what closes the main
figure at ss_cold (note on the boosted drive of the mid-rail switches). The floating gates are released
by pug a count of clocks after pu, at the summing nodes' clocked operating point, and the bias lines are
driven harder until then in range L (note on the gate release). While pug is high, each integrator's
summing nodes and outputs are joined, so the release freezes no difference onto the floating gates: the
offset stretch row is met again and a tone present through power-up leaves at most 0.39 mV of DC (note on
the offset spread). The off-state terminal row misses at ff_hot on edge excursions of rail-to-rail nodes
at 1.98 V and is listed with its three attempts.

The noise row is the complete estimate: every OTA's sample at the end of each half period, carried
through the half-cycle charge recursion of the filter's phasing, with the model's figure for each term
printed beside it (note on the noise estimate recursion). A transient of the whole filter with seeded
sources at both OTA inputs (`make noise-transient`) reads 1.5 dB to 2.3 dB below the estimate for the
same sources, which is listed. The 0.1% step at ss_hot in H is 18.7 ns, 0.7 ns above the 18 ns that the
plan keeps for the networks still to be drawn (note on the settling margin).

## Layout

The OTA core is drawn by layout/ota.py, a gdstk script written for this cell, which `make layout` runs
into build/gds/ota.gds. The script reads every device's w, l and m from cells/ota.spice, so a new
count redraws the cell, and it stops with the device's name when a count does not fit its
arrangement (an odd finger count in a two-finger row, for example). The GDS is built in CI and never
committed. The core is 140.6 um by 192.5 um.

![Layout of the OTA core](doc/plots/ota_layout.png)

- Five device rows at the top: the PMOS top sources stacked with their cascodes (XM9 to XM12, two
  cascode fingers on each top-source finger), the NMOS cascodes (XM7, XM8), the NMOS folded sources
  with the CMFB slices (XM3 to XM6, each slice finger sharing a drain with a floating-gated finger),
  the input pair (XM1, XM2) in its own n-well on tail, and the tail source (XMT). The input pair and
  the cascodes are common-centroid ABBA rows, and the others are interdigitated. Every row ends in a
  dummy whose gate, source and drain are on the row's rail (vss, vdd or tail).
- Each row has its drain and source buses on met2 on one side and its gate buses on the other. The nets
  of the n side run on met3 trunks at the left and those of the p side at the right. Every port trunk
  runs up to the top edge of the cell, where it is labelled.
- The pseudo-resistors and power-up switches sit in two p-wells (on vbn and on vbp) on one deep n-well
  with its n-well ring on vdd, inside a p-tap guard ring on vss, at the left edge above the capacitor
  array. The floating-gate drains leave at the top of this block. vbn, vbp, vprn, vprp and pug leave
  at its bottom onto met2 rails, which end and are labelled at the cell's left edge, so no port route
  crosses floating-gate metal.
- The four floating capacitors are 76 unit MIM cells of 9.95 um in four quadrants of four rows by five
  about one centre. The inp quadrants sit upper left and lower right, the inn quadrants upper right and
  lower left, and the right half is the mirror image of the left half with the inputs exchanged. Each Cb
  therefore has its centroid at the array's centre, and both inputs see the same neighbours and
  channels. A ring of 40 dummy units on vss closes the array, and the spare unit of each quadrant sits
  at its outer corner as part of the ring. The bottom plates (met3) are on inp and inn and cross once
  at the centre, the top plates run on met4 lines to met5 risers.

`signoff run signoff/ota.toml` checks the layout: zero errors in Magic's full rules and in the kit's
KLayout deck, an LVS match in netgen, and capacitance-only extraction, on which it judges ota_gain. Its
fault types the inn half's drain of the input pair as foldn and must fail LVS. Magic's netlist lists
each finger as an instance, so `make extract` merges the parallel fingers and unit capacitors into one
instance each, named after the schematic device, and keeps every extracted capacitor
(layout/merge_fingers.py). Both configurations simulate that netlist. A merged MIM carries both mult
and mf, because the kit's combined models scale the MIM's mismatch with mult and its ngspice models
with mf.

Extracted wiring on the sensitive nets, from `signoff extract signoff/ota.toml ota` (Magic, C only, the
layout drawn for the settling sizes, with XM3 at 22 fingers and XM5 at 8), summed from its merged copy:

| Net | Wiring, all nets | Largest couplings |
|---|---|---|
| inp, inn | 337.7 fF, 342.6 fF (1.4% apart) | vss 85.5 fF and 86.4 fF (1.0% apart, mostly the Cb bottom plates), inp to inn 9.3 fF |
| gn_outn, gn_outp | 201.3 fF, 206.6 fF | own input 105.1 fF and 108.3 fF (the top plate lines over their bottom plates), vss 34.0 fF and 35.0 fF, the other floating gate of the side 26.0 fF and 27.4 fF |
| gp_outn, gp_outp | 207.0 fF, 207.8 fF | own input 109.2 fF and 109.6 fF, vss 31.6 fF and 31.7 fF, vcp 10.7 fF and 8.2 fF |

Magic counts the coupling from each top plate line on met4 to its own bottom plate, because its rules
do not treat capm as a shield, so the extracted Cb is about 3% larger than its unit cells.

## Plots

The plots in doc/plots/ are generated by `make plots`: doc/plots/draw.py draws the tone at tt and at
ff_hot (the corner of the worst THD) in range H, the 0.8 V step at ss_hot, the start-up at ss_cold, all
with the OTA extracted, and the sizing tables of `make sizing` (schematic sweeps of single devices), and
doc/plots/layout.py draws the layout of the OTA core from its GDS. None comes from a model. The
datasheet, doc/datasheet.md, shows them all with the figures of every row.

![250 kHz tone at tt](doc/plots/tone_tt.png)

The tone run of `make plots` that drew this plot gave 0.091 dB and -97.2 dBc with the OTA extracted. The output is valid at the end of each
clock period, where the samples are taken. When p2 rises, the feedback capacitors that were reset to vcm
in p1 join the output and pull it about 0.18 V towards zero, and the OTA restores it within the phase.

![Switch on-resistance against signal voltage](doc/plots/switch_ron.png)

Near 0.9 V neither device of a plain transmission gate conducts well at ss_cold, where `make sizing`
(schematic) gives a peak of 9.96 kohm for the first cut's 80/160 um gates (dotted). The mid-rail switches
therefore take their nfet gates from boosted lines, which give 653 ohm for the 24/48 um input switches at
ss_cold and 195 ohm at ss_hot, and 290 ohm and 86 ohm for the 54/108 um switches of the C2 and C4 plate.

![gm/ID against current density](doc/plots/gmid_tt.png)

## Running it

The project needs these tools on the machine: ngspice 45 with its XSPICE digital code models, Icarus
Verilog (the controller's compile check), Yosys with read_slang, Python 3 with the packages
in requirements.txt (gdstk among them), the SKY130 PDK under $PDK_ROOT, and signoff, the sign-off
command, which runs Magic, netgen and KLayout for the layout checks. `make plots` also needs KLayout's
Python module ($PYTHON_EXE here) for the layout plot. signoff runs
the benches at every corner, judges each figure against the locked rows and prints a verdict as its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make layout`, `make extract` | The OTA core's GDS, then Magic's extraction and its merged copy in build/extracted/ (both part of the build) |
| `make tone` | Set-up, build, then the main job: the 250 kHz tone through the whole filter at the typical corner in range H, printing gain_db and thd_dbc |
| `make test` | Set-up, build, the Python tests, the pending list, then `signoff run` on signoff/biquad.toml and signoff/ota.toml |
| `make review` | The design-review runs of doc/design_review.rst at the corners that it names (outside CI) |
| `make crossings` | The shortest bench of each block at the five crossings of review/review.toml, both ranges (outside CI) |
| `make mismatch` | Eight fixed-seed mismatch samples of the tone in H and of the start in L at ss_cold (outside CI) |
| `make plots` | The tone at tt and ff_hot, the step at ss_hot, the start at ss_cold, the sizing tables and the OTA layout, drawn into doc/plots/ (outside CI) |
| `make ctrl` | The controller's Icarus bench and reset tests alone (signoff's ctrl bench adds a check of the mapped gates in ngspice) |
| `make datasheet` | The noise bench in range L, then doc/datasheet.md from its template, those runs and the figures of the last `make test` |
| `make noise-transient` | The whole filter at tt in range H with seeded noise at each OTA input, against the noise estimate (outside CI) |

`bash .ci/run` installs what is missing and runs `make test`, as CI does on every landing. It prints
its wall time and the CPU time of everything it ran. In a fresh clone with an empty HOME on this
machine (8 cores) it took 1,971 s of wall time and 12,010 s (200 minutes) of CPU time, build, layout and
extraction included, with SIGNOFF OPEN for signoff/biquad.toml and SIGNOFF PASS for signoff/ota.toml.
That is above the 30 minutes and 180 CPU minutes that the plan budgets for CI, and it is listed in
signoff/pending. The longest runs were the eight tones, four at each tone phase (363 s to 540 s each),
the four agreement runs with their short transistor tones (272 s to 322 s each), the start bench in
range H (260 s to 312 s each), the twelve offset samples (96 s to 124 s each) and the eight model runs
(114 s to 186 s each), all read from the times of their run folders. The shortest and the longest of
each group took 10% to 43% longer than in the clean-clone run before, which took 9,625 s with the same
benches, so the machine ran slower. Earlier clean-clone runs of the same figures took 8,105 s and
8,736 s. On 2 cores the last run would take about 100 minutes, an estimate from the CPU time and not a
run. One whole-filter run on the redrawn OTA, the tone at tt in range H, took 335 s of one core in
an earlier run (`signoff sim signoff/biquad.toml tone --corner tt --at range_l=0 -j 1`, 1,003 s of
user time for its three runs).

`make noise-transient` runs the whole filter at tt in range H for 4,800 clocks with seeded noise at
each OTA input, outside CI (about 95 minutes of one core), and prints its in-band figure beside the
estimate for the same sources.

## Repository

| Folder | Holds |
|---|---|
| layout/ | ota.py, the gdstk script of the OTA core, and merge_fingers.py, which merges the fingers of its extracted netlist |
| cells/ | One block a file: ota, cmfb, bias, tgate, clkbuf and the parent biquad; caparrays.spice is typed out by caparrays.py; clkboost is the boosted nfet gate drive of the mid-rail switches |
| benches/ | ngspice decks with the locked figure names, and the tone's post script |
| model/ | The charge-domain model of both integrators, its frequency sweep and long spectrum, the noise estimate's charge recursion, the command of the model, agree and noise benches, and the noise transient |
| tb/ | The controller's self-checking bench around its reference model, its reset test, and ctrl.sh, the command of the ctrl bench |
| flow/ | run.sh, config.mk and the SDC that take the controller through the stock OpenROAD flow on sky130hd and time it at the slow and fast corners |
| rtl/ | biquad_ctrl.sv, the power-up and range controller, and the Yosys script and typer that give the benches its XSPICE gates (build/ctrl/) |
| sizing/ | gm/ID and switch on-resistance sweeps, written to build/sizing/ |
| python/ | The raw-file reader and the gain, THD, corner and gm/ID measurements, with their tests |
| signoff/ | The locked limits (copied from the project's lock), the configurations and the pending list |
| review/ | The configuration of the design-review runs outside CI: the crossings and the cold mismatch rows |
| doc/ | The design review table, the design notes (one failure each with its cause and fix), the records of the attempts on a row out of reach (attempts/), the datasheet with its generator and the plots with theirs |
| tests/ | Test inputs the project writes (cases/) and the planted faults (faults/) |
