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
XSPICE digital gates that Yosys maps from the same RTL (`make gates`).

## Block diagram

```
  inp/inn ──► [ integrator 1: ota + cmfb ] ──v1──► [ integrator 2: ota + cmfb ] ──┬──► outp/outn
                  ▲   C1 in, CA feedback          C3 in, C4 damping, CB feedback │
                  └──────────────── C2 (delayed, non-inverting) ─────────────────┘
  p1 p1d p2 p2d ──► [ clkbuf x4 ] ──► phases and complements to every switch
  p1d p2d ──► [ clkboost x2 ] ──► boosted nfet gates of every mid-rail switch (p1g, p2g)
  clk rst_n rng_in ──► [ biquad_ctrl ] ──► pu, pug, rng ──► [ clkbuf x3 ]
  rng, pug ──► [ bias ] ──► vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi ──► both OTAs and CMFBs
  vcm (0.9 V) ──► CMFBs, signal-side resets, outputs during pu
```

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | 800 mVpp differential full scale, common mode 0.9 V |
| outp, outn | output | common mode 0.9 V, drives 1 pF per side |
| vcm | input | 0.9 V reference |
| p1, p1d, p2, p2d | input | non-overlapping phases and their delayed copies for bottom-plate sampling |
| clk | input | controller clock, the same net as p1 |
| rst_n | input | asynchronous reset, active low |
| rng_in | input | static range select, 0 for H and 1 for L |

## Results

Every locked row of the specification and the project's own rows, from `signoff run
signoff/biquad.toml` on the schematic in ngspice 45 (build/signoff/biquad/spec/table.md). The worst figure
is the one nearest its limit over the four corners (tt; ss_cold at 1.62 V and -40 C; ss_hot at 1.62 V
and 85 C; ff_hot at 1.98 V and 85 C) and over both ranges where the row has both. Nothing here comes from
a model or an extracted layout yet. Pending rows are listed with their reasons in signoff/pending.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| filter_gain_typ | 250 kHz gain within ±0.5 dB, tt | 0.092 dB | met |
| filter_thd_typ | THD at most -60 dBc, tt | -97.1 dBc | met |
| filter_gain | 250 kHz gain within ±0.5 dB | 0.095 dB, ss_cold | met |
| filter_thd | THD at most -60 dBc | -76.2 dBc, ff_hot | met |
| settle_h | 0.1% settling at most 20 ns, H | 19.0 ns, ss_hot | met |
| settle_l | 0.1% settling at most 80 ns, L | 47.4 ns, ss_hot | met |
| ota_gain | plateau gain at least 55 dB | 68.1 dB, ff_hot H | met |
| ota_gain_mismatch | at least 55 dB in 8 samples | 72.2 dB, tt H | met |
| pm_diff | at least 55° | 81.5°, ss_cold H | met |
| pm_cmfb | at least 50° | 81.3°, ff_hot H | met |
| startup_bias | bias within 5% at most 2 us after the ramp | 0.45 us, ss_cold H | met |
| startup_cm | output common mode within 50 mV | 38.9 mV, ff_hot L | met |
| startup_gates | floating gates within 10 mV | 4.26 mV, ss_cold H | met |
| noise_h | at most 150 uV, 1 kHz to 1 MHz (estimate from .noise and kT/C) | 145.3 uV, ff_hot | met |
| power_h | at most 3.0 mW, tt, H | 2.71 mW | met |
| power_l | at most 0.9 mW, tt, L | 0.846 mW | met |
| model_corner_h, model_corner_l | fs/20 within 5% | not built | pending |
| model_agreement | model minus transistors within ±0.3 dB | not built | pending |
| ctrl_bench, ctrl_reset | no failed check, no unknown output | not built | pending |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | no negative slack, no routing violation | not built | pending |
| slew_ratio (stretch) | at least 6 | 1.64, ss_hot | unmet |
| offset (stretch) | within ±10 mV, 3 sigma of 12 samples | 19.4 mV (band -18.7 mV to 19.4 mV), tt H | unmet |
| range_change_cm (project) | at most 50 mV after H to L at 20 MHz | 35.8 mV, ff_hot | met |
| range_change_gates (project) | at most 10 mV after H to L at 20 MHz | 2.86 mV, ff_hot | met |
| bias_start_us (project) | bias alone within 5% at most 2 us after the ramp | 0 us at every corner | met |
| switch_gate_channel (project) | on-state gate to channel at most 1.98 V | 1.81 V, ff_hot | met |
| switch_off_terminals (project) | off-state terminal pairs at most 1.98 V | 2.057 V, ff_hot | pending |
| switch_junction_forward (project) | junction forward bias at most 0.3 V | 0.148 V, ff_hot | met |
| switch_nonoverlap (project) | boosted edges at least 0 ns clear of the other phase | 0.82 ns, ss_cold | met |

The OTA's own configuration, signoff/ota.toml, holds ota_gain for the drawn OTA. The OTA is not drawn
yet, so that row runs on the schematic and stays pending until the layout lands.

The mid-rail switches take their nfet gates from two boosted lines, which is what closes the main
figure at ss_cold (note on the boosted drive of the mid-rail switches). The floating gates are released
by pug a count of clocks after pu, at the summing nodes' clocked operating point, and the bias lines are
driven harder until then in range L (note on the gate release). The off-state terminal row misses at
ff_hot on edge excursions of rail-to-rail nodes at 1.98 V, and the offset stretch row grew with the
two-step release. Both are listed with their notes.

## Plots

The three plots in doc/plots/ are generated by doc/plots/draw.py (`make plots`) from a tone run at tt
in range H on the schematic and from the sizing tables of `make sizing`. None comes from a model or an
extracted layout.

![250 kHz tone at tt](doc/plots/tone_tt.png)

The tone run of `make plots` that drew this plot gave 0.092 dB and -97.1 dBc on the schematic. The output is valid at the end of each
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
in requirements.txt, the SKY130 PDK under $PDK_ROOT, and signoff, the sign-off command. signoff runs
the benches at every corner, judges each figure against the locked rows and prints a verdict as its
last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make tone` | Set-up, build, then the main job: the 250 kHz tone through the whole filter at the typical corner in range H, printing gain_db and thd_dbc |
| `make test` | Set-up, build, the Python tests, the pending list, then `signoff run` on signoff/biquad.toml and signoff/ota.toml |
| `make review` | The design-review runs of doc/design_review.rst at the corners that it names (outside CI) |
| `make crossings` | The shortest bench of each block at the five crossings of review/review.toml, both ranges (outside CI) |
| `make mismatch` | Eight fixed-seed mismatch samples of the tone in H and of the start in L at ss_cold (outside CI) |
| `make plots` | The tone at tt and the sizing tables, drawn into doc/plots/ (outside CI) |

`bash .ci/run` installs what is missing and runs `make test`, as CI does on every landing. It prints
its wall time and the CPU time of everything it ran. In a fresh clone with an empty HOME on this
machine (8 cores) it took 667 s of wall time and 4,555 s (76 minutes) of CPU time, build included,
with SIGNOFF OPEN for both configurations. The longest runs were the four tones (268 s to 315 s each),
the start bench in range H (181 s to 194 s each), the twelve offset samples (836 s together) and the
range changes (80 s to 94 s each). On 2 cores the same CPU time would take about 40 minutes, an
estimate from the CPU time and not a run.

## Repository

| Folder | Holds |
|---|---|
| cells/ | One block a file: ota, cmfb, bias, tgate, clkbuf and the parent biquad; caparrays.spice is typed out by caparrays.py; clkboost is the boosted nfet gate drive of the mid-rail switches |
| benches/ | ngspice decks with the locked figure names, and the tone's post script |
| rtl/ | biquad_ctrl.sv, the power-up and range controller, and the Yosys script and typer that give the benches its XSPICE gates (build/ctrl/) |
| sizing/ | gm/ID and switch on-resistance sweeps, written to build/sizing/ |
| python/ | The raw-file reader and the gain, THD, corner and gm/ID measurements, with their tests |
| signoff/ | The locked limits (copied from the project's lock), the configurations and the pending list |
| review/ | The configuration of the design-review runs outside CI: the crossings and the cold mismatch rows |
| doc/ | The design review table, the design notes (one failure each with its cause and fix) and the plots with their generator |
| tests/ | Test inputs the project writes (cases/) and the planted faults (faults/) |
