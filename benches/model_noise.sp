Summing-node noise of both OTAs and the capacitors of the filter for its model, range from range_l
.include cells/caparrays.spice

.param range_l = 0

* SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrng rng 0 {range_l > 0.5 ? vdd : 0}
Vcm vcm 0 0.9
Vinp inp 0 dc 0.9 ac 0.5
Vinn inn 0 dc 0.9 ac -0.5
Vpu pu 0 0
Vpub pub 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* BIAS
Xbias vdd vss rng pu vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias

* OTA 1 IN PHASE 1
Xota1 vdd vss sum1n sum1p v1p v1n cmc1 vtail1 vbn vbp vcn vcp vprn vprp pu ota
Xcmfb1 vdd vss v1p v1n cmc1 vcm vcmfb0 on off off on pu pub cmfb
XCAp sum1p v1p vss cap_ca
XCAn sum1n v1n vss cap_ca
XC1p sum1p inp vss cap_c1
XC1n sum1n inn vss cap_c1
XC2p sum1p vcm vss cap_c2
XC2n sum1n vcm vss cap_c2
Cw_sum1p sum1p vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_sum1n sum1n vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_v1p v1p vss 8f $ estimate, 80 um of met1; removed once drawn
Cw_v1n v1n vss 8f $ estimate, 80 um of met1; removed once drawn

* OTA 2 IN PHASE 2
* C4 joins the output to the summing node in this phase, and C2 samples the output against vcmi.
Xota2 vdd vss sum2n sum2p outp outn cmc2 vtail2 vbn vbp vcn vcp vprn vprp pu ota
Xcmfb2 vdd vss outp outn cmc2 vcm vcmfb0 on off off on pu pub cmfb
XCBp sum2p outp vss cap_cb
XCBn sum2n outn vss cap_cb
XC3p sum2p vcm vss cap_c3
XC3n sum2n vcm vss cap_c3
XC4p sum2p outp vss cap_c4
XC4n sum2n outn vss cap_c4
XC2op vcmi outp vss cap_c2
XC2on vcmi outn vss cap_c2
Cloadp outp vss 1p
Cloadn outn vss 1p
Cw_sum2p sum2p vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_sum2n sum2n vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_outp outp vss 10f $ estimate, 100 um of met1; removed once drawn
Cw_outn outn vss 10f $ estimate, 100 um of met1; removed once drawn

* DC SERVOS
* Ideal servos through 1e15 ohm set the summing nodes, and through 1e9 ohm the cmc lines, as in the
* open-loop bench. They are open above 1 mHz and made silent, so they add no noise of their own.
Edm1p sd1p 0 vol='v(vcmi) - 10*(v(v1p) - v(v1n))'
Edm1n sd1n 0 vol='v(vcmi) + 10*(v(v1p) - v(v1n))'
Rdm1p sd1p sum1p 1e15 noisy=0
Rdm1n sd1n sum1n 1e15 noisy=0
Ecm1 scm1 0 vol='v(vcmfb0) + 10*((v(v1p) + v(v1n))/2 - v(vcm))'
Rcm1 scm1 cmc1 1e9 noisy=0
Edm2p sd2p 0 vol='v(vcmi) - 10*(v(outp) - v(outn))'
Edm2n sd2n 0 vol='v(vcmi) + 10*(v(outp) - v(outn))'
Rdm2p sd2p sum2p 1e15 noisy=0
Rdm2n sd2n sum2n 1e15 noisy=0
Ecm2 scm2 0 vol='v(vcmfb0) + 10*((v(outp) + v(outn))/2 - v(vcm))'
Rcm2 scm2 cmc2 1e9 noisy=0

* INPUT CAPACITANCE PROBE
* A third OTA on its own bias, outputs held at vcm and inputs driven in antiphase about vcmi,
* gives Cp per half. It shares no node with the two networks, so it adds nothing to their noise.
Xbiasx vdd vss rng pu vtailx vtailx2 vbnx vbpx vcnx vcpx vcmfb0x vprnx vprpx vcmix bias
Xotax vdd vss probep proben heldp heldn vcmfb0x vtailx vbnx vbpx vcnx vcpx vprnx vprpx pu ota
Vheldp heldp 0 0.9
Vheldn heldn 0 0.9
Ecmix cmixp 0 vcmix 0 1
Vprobep cmixp probep dc 0 ac 0.5
Vproben cmixp proben dc 0 ac -0.5
Cw_probep probep vss 4f $ estimate, 40 um of met1; removed once drawn
Cw_proben proben vss 4f $ estimate, 40 um of met1; removed once drawn

* CMFB SENSE LOAD
* Two CMFBs with their outputs driven in antiphase about vcm, one with Cs open and one with Cs
* joined, give the load that each CMFB puts on its OTA in either phase.
Vcmfb0x cmfb0x 0 0.7
Vloadp cmfbsp_drive 0 dc 0.9 ac 0.5
Vloadn cmfbsn_drive 0 dc 0.9 ac -0.5
Vloadop cmfbop_drive 0 dc 0.9 ac 0.5
Vloadon cmfbon_drive 0 dc 0.9 ac -0.5
Xcmfbo vdd vss cmfbop_drive cmfbon_drive cmco vcm cmfb0x on off off on pu pub cmfb
Xcmfbj vdd vss cmfbsp_drive cmfbsn_drive cmcj vcm cmfb0x off on on off pu pub cmfb

* UNIT CAPACITOR
Vunit unit 0 dc 0 ac 1
XUnit unit 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* MEASURE
* Each OTA sits in its integrating-phase network as in the noise bench, and the integral of its
* summing-node density from 1 kHz to 10 GHz is the variance that each sample captures.
.control
set num_threads=1
option gmin=1e-15
option noklu

* OPERATING POINT
save vbn vbp xota1.gn_outp xota1.gn_outn xota1.gp_outp xota1.gp_outn
save xota2.gn_outp xota2.gn_outn xota2.gp_outp xota2.gp_outn
op
let offsets = vector(8)
let offsets[0] = abs(v(xota1.gn_outp) - v(vbn))
let offsets[1] = abs(v(xota1.gn_outn) - v(vbn))
let offsets[2] = abs(v(xota1.gp_outp) - v(vbp))
let offsets[3] = abs(v(xota1.gp_outn) - v(vbp))
let offsets[4] = abs(v(xota2.gn_outp) - v(vbn))
let offsets[5] = abs(v(xota2.gn_outn) - v(vbn))
let offsets[6] = abs(v(xota2.gp_outp) - v(vbp))
let offsets[7] = abs(v(xota2.gp_outn) - v(vbp))
let gate_offset_mv = 1000*vecmax(offsets)
echo "gate_offset_mv = $&gate_offset_mv"

* CAPACITANCES
save vunit#branch vprobep#branch vloadop#branch vloadp#branch
ac lin 1 1e6 1e6
let unit_ff = 1e15*abs(imag(vunit#branch))/(2*pi*1e6)
let cp_ff = 1e15*abs(imag(vprobep#branch))/(2*pi*1e6*0.5)
let open_ff = 1e15*abs(imag(vloadop#branch))/(2*pi*1e6*0.5)
let joined_ff = 1e15*abs(imag(vloadp#branch))/(2*pi*1e6*0.5)
echo "unit_ff = $&unit_ff"
echo "cp_ff = $&cp_ff"
echo "cmfb_open_ff = $&open_ff"
echo "cmfb_joined_ff = $&joined_ff"

* SUMMING NODES
* A save list left from the runs above keeps .noise from writing its vectors, so it is reset here.
save all
noise v(sum1p, sum1n) vinp dec 20 1e3 1e10
let ota1_uv = 1e6*onoise_total
echo "ota1_uv = $&ota1_uv"
noise v(sum2p, sum2n) vinp dec 20 1e3 1e10
let ota2_uv = 1e6*onoise_total
echo "ota2_uv = $&ota2_uv"
.endc
.end
