# rakebaseband: switched-capacitor baseband biquad on SKY130

rakebaseband is a fully differential switched-capacitor Butterworth lowpass biquad for the baseband of a
low-IF receiver, on SKY130 at 1.8 V. It is an LDI loop of two integrators with its -3 dB corner at fs/20.
Range H clocks at 20 MHz for a 1 MHz corner, and range L at 5 MHz for a 250 kHz corner with the OTA bias
cut to a quarter. Both integrators use a single-stage class-AB folded-cascode OTA whose input also drives
the gates of its NMOS and PMOS folded current sources through floating MIM capacitors, which raises the
DC gain and the bandwidth by (1 + gm3/gm1 + gm9/gm1) and frees slewing from the tail current ("A new
class AB folded-cascode operational amplifier", Section 3).

Every block is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and
the power-up controller is SystemVerilog that runs inside ngspice through d_cosim and Icarus.

## Block diagram

```
  inp/inn ──► [ integrator 1: ota + cmfb ] ──v1──► [ integrator 2: ota + cmfb ] ──┬──► outp/outn
                  ▲   C1 in, CA feedback          C3 in, C4 damping, CB feedback │
                  └──────────────── C2 (delayed, non-inverting) ─────────────────┘
  p1 p1d p2 p2d ──► [ clkbuf x4 ] ──► phases and complements to every switch
  clk rst_n rng_in ──► [ biquad_ctrl ] ──► pu, rng ──► [ clkbuf x2 ]
  rng ──► [ bias ] ──► vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi ──► both OTAs and CMFBs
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

RESULTS_TABLE

## Running it

The project needs these tools on the machine: ngspice 45 with its d_cosim code model and the Icarus
shim (ivlng), Icarus Verilog, Python 3 with the packages in requirements.txt, the SKY130 PDK under
$PDK_ROOT, and signoff, the sign-off command. signoff runs the benches at every corner, judges each
figure against the locked rows and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make tone` | Set-up, build, then the main job: the 250 kHz tone through the whole filter at the typical corner in range H, printing gain_db and thd_dbc |
| `make test` | Set-up, build, the Python tests, the pending list, then `signoff run` on signoff/biquad.toml and signoff/ota.toml |
| `make review` | The design-review runs of doc/design_review.rst at the corners that it names (outside CI) |

`bash .ci/run` installs what is missing and runs `make test`, as CI does on every landing.

## Repository

| Folder | Holds |
|---|---|
| cells/ | One block a file: ota, cmfb, bias, tgate, clkbuf and the parent biquad; caparrays.spice is typed out by caparrays.py |
| benches/ | ngspice decks with the locked figure names, and the tone's post script |
| rtl/ | biquad_ctrl.sv, the power-up and range controller |
| sizing/ | gm/ID and switch on-resistance sweeps, written to build/sizing/ |
| python/ | The raw-file reader and the gain, THD, corner and gm/ID measurements, with their tests |
| signoff/ | The locked limits (copied from the project's lock), the configurations and the pending list |
| doc/ | The design review table and the design notes, one failure each with its cause and fix |
| tests/ | Test inputs the project writes (cases/) and the planted faults (faults/) |
