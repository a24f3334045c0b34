.subckt clkbuf vdd vss in q qb drive=10
* Keep drive at 4.2 or more, because the smallest devices are 0.1*drive wide and the kit's minimum is 0.42 um.

* INPUT STAGES
XA1N na1 in vss vss sky130_fd_pr__nfet_01v8 w={0.35*drive} l=0.15 ad={0.1015*drive} as={0.1015*drive} pd={0.7*drive+0.58} ps={0.7*drive+0.58} $ fanout 3 into the q driver, because the pass gate adds its own delay
XA1P na1 in vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*drive} l=0.15 ad={0.2436*drive} as={0.2436*drive} pd={1.68*drive+0.58} ps={1.68*drive+0.58} $ pfet 2.4 times nfet for equal edges
XB1N nb1 in vss vss sky130_fd_pr__nfet_01v8 w={0.1*drive} l=0.15 ad={0.029*drive} as={0.029*drive} pd={0.2*drive+0.58} ps={0.2*drive+0.58} $ fanout 5 into the second qb stage
XB1P nb1 in vdd vdd sky130_fd_pr__pfet_01v8 w={0.24*drive} l=0.15 ad={0.0696*drive} as={0.0696*drive} pd={0.48*drive+0.58} ps={0.48*drive+0.58} $ ratio as XA1P

* DELAY MATCH
* An always-on pass gate stands in for the extra inverter of the qb path, so both outputs see three stage delays.
XA2N na1 vdd na2 vss sky130_fd_pr__nfet_01v8 w={0.35*drive} l=0.15 ad={0.1015*drive} as={0.1015*drive} pd={0.7*drive+0.58} ps={0.7*drive+0.58} $ as XA1N
XA2P na1 vss na2 vdd sky130_fd_pr__pfet_01v8 w={0.84*drive} l=0.15 ad={0.2436*drive} as={0.2436*drive} pd={1.68*drive+0.58} ps={1.68*drive+0.58} $ as XA1P
XB2N nb2 nb1 vss vss sky130_fd_pr__nfet_01v8 w={0.5*drive} l=0.15 ad={0.145*drive} as={0.145*drive} pd={drive+0.58} ps={drive+0.58} $ fanout 4 into the qb driver
XB2P nb2 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w={1.2*drive} l=0.15 ad={0.348*drive} as={0.348*drive} pd={2.4*drive+0.58} ps={2.4*drive+0.58} $ ratio as XA1P

* CROSS-COUPLED PAIR
XC1N nb2 na2 vss vss sky130_fd_pr__nfet_01v8 w={0.1*drive} l=0.15 ad={0.029*drive} as={0.029*drive} pd={0.2*drive+0.58} ps={0.2*drive+0.58} $ weak, pulls the two driver inputs into one crossing
XC1P nb2 na2 vdd vdd sky130_fd_pr__pfet_01v8 w={0.24*drive} l=0.15 ad={0.0696*drive} as={0.0696*drive} pd={0.48*drive+0.58} ps={0.48*drive+0.58} $ as XC1N
XC2N na2 nb2 vss vss sky130_fd_pr__nfet_01v8 w={0.1*drive} l=0.15 ad={0.029*drive} as={0.029*drive} pd={0.2*drive+0.58} ps={0.2*drive+0.58} $ as XC1N
XC2P na2 nb2 vdd vdd sky130_fd_pr__pfet_01v8 w={0.24*drive} l=0.15 ad={0.0696*drive} as={0.0696*drive} pd={0.48*drive+0.58} ps={0.48*drive+0.58} $ as XC1N

* DRIVERS
XQN q na2 vss vss sky130_fd_pr__nfet_01v8 w={drive} l=0.15 ad={0.29*drive} as={0.29*drive} pd={2*drive+0.58} ps={2*drive+0.58} $ q drives the nfet gates, 186 ps rise into 0.65 pF at drive 18 tt
XQP q na2 vdd vdd sky130_fd_pr__pfet_01v8 w={2.4*drive} l=0.15 ad={0.696*drive} as={0.696*drive} pd={4.8*drive+0.58} ps={4.8*drive+0.58} $ ratio as XA1P
XQBN qb nb2 vss vss sky130_fd_pr__nfet_01v8 w={2*drive} l=0.15 ad={0.58*drive} as={0.58*drive} pd={4*drive+0.58} ps={4*drive+0.58} $ qb drives the pfet gates, twice the load of q
XQBP qb nb2 vdd vdd sky130_fd_pr__pfet_01v8 w={4.8*drive} l=0.15 ad={1.392*drive} as={1.392*drive} pd={9.6*drive+0.58} ps={9.6*drive+0.58} $ ratio as XA1P

* WIRE LOAD
Cwq q vss 30f $ estimate, 300 um of met1 across both integrators; removed once drawn
Cwqb qb vss 30f $ estimate, 300 um of met1 across both integrators; removed once drawn
.ends
