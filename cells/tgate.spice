.subckt tgate a b g gb vdd vss wn=80 wp=160 l=0.15
* SWITCH PAIR
XMN a g b vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 272 ohm peak near 0.85 V at ss_hot with the defaults, minimum L for Ron per gate charge
XMP a gb b vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ twice wn, the pfet carries about 80% of the current at 0.9 V ss_hot
.ends
