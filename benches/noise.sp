Input-referred noise of the biquad from .noise and kT/C, range from range_l
.include cells/caparrays.spice

.param range_l = 0
.param fs = {range_l > 0.5 ? 5e6 : 20e6}
.csparam fs = {fs}

* ESTIMATE
* ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
* estimate from .noise on the schematic. Each OTA sits in its integrating-phase network with its CMFB
* held in one phase, and the differential summing-node density stands for the OTA's input noise as
* the closed loop shapes it. Its integral from 1 kHz to 10 GHz is what each sample captures, taken
* as folded white over 0 to fs/2, and its in-band share is kept. The density integrated over the band
* is added for flicker, which does not fold, so the in-band white part is counted twice. Noise below
* 1 kHz is left out of both, because sampling does not move it into the band.
* Each OTA is referred to the input by (C1 + C2 + Cp)/C1 or (C3 + C4 + Cp)/C3, with Cp measured on
* a third OTA, and v1 reaches the input with a gain of 1 in band (C3 = C4). The pseudo-resistors are
* printed as their own term and taken out of the OTA terms. kT/C is 2kT/C per sampling capacitor and
* half, with the unit capacitor measured at the corner. OTA 1's noise at v1 while it holds, which
* C3 samples, is not included.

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

* UNIT CAPACITOR
Vunit unit 0 dc 0 ac 1
XUnit unit 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TEMPERATURE
Btemp kelvin 0 V = temper + 273.15
Rtemp kelvin 0 1Meg

* MEASURE
* Each analysis opens its own plot, so scalars are carried between them as variables.
.control
set num_threads=1
option gmin=1e-15
option noklu

* OPERATING POINT
save vbn vbp kelvin xota1.gn_outp xota1.gn_outn xota1.gp_outp xota1.gp_outn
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
let temperature = v(kelvin)
echo "gate_offset_mv = $&gate_offset_mv"
set gate_offset_mv = "$&gate_offset_mv"
set kelvin = "$&temperature"

* CAPACITANCES
save vunit#branch vprobep#branch
ac lin 1 1e6 1e6
let unit_c = abs(imag(vunit#branch))/(2*pi*1e6)
let cp = abs(imag(vprobep#branch))/(2*pi*1e6*0.5)
let unit_ff = unit_c*1e15
let cp_ff = cp*1e15
echo "unit_ff = $&unit_ff"
echo "cp_ff = $&cp_ff"
set unit_c = "$&unit_c"
set cp = "$&cp"

* OTA 1
* A save list left from the runs above keeps .noise from writing its vectors, so it is reset here.
save all
let band_high = fs/20
set band_high = "$&band_high"
noise v(sum1p, sum1n) vinp dec 20 1e3 1e10
set wide1 = "$&onoise_total"
* The spectra of the first and third noise runs are plots noise1 and noise5, and point 40 of dec 20
* from 1 kHz is 100 kHz. The densities print only where both points sit there.
* In band the loop holds the summing node at the OTA's own input noise, so this is its density.
let density_hz = noise1.frequency[40]
let density = 1e9*noise1.onoise_spectrum[40]
set density_hz = "$&density_hz"
set density1 = "$&density"
noise v(sum1p, sum1n) vinp dec 20 1e3 $band_high 1
set band1 = "$&onoise_total"
let gates = 0
foreach device xmr1 xmr2 xmr3 xmr4
  let gates = gates + onoise_total.m.xota1.{$device}.msky130_fd_pr__nfet_01v8^2
end
set gates1 = "$&gates"

* OTA 2
noise v(sum2p, sum2n) vinp dec 20 1e3 1e10
set wide2 = "$&onoise_total"
let density_hz = noise5.frequency[40]
let density = 1e9*noise5.onoise_spectrum[40]
set density2_hz = "$&density_hz"
set density2 = "$&density"
noise v(sum2p, sum2n) vinp dec 20 1e3 $band_high 1
set band2 = "$&onoise_total"
let gates = 0
foreach device xmr1 xmr2 xmr3 xmr4
  let gates = gates + onoise_total.m.xota2.{$device}.msky130_fd_pr__nfet_01v8^2
end
set gates2 = "$&gates"

* TERMS
let unit_c = $unit_c
let cp = $cp
let c1 = 5*unit_c
let c2 = 5*unit_c
let c3 = 7*unit_c
let c4 = 7*unit_c
let factor1 = (c1 + c2 + cp)/c1
let factor2 = (c3 + c4 + cp)/c3
let share = ($band_high - 1e3)/(fs/2)
let ota1 = (share*$wide1^2 + $band1^2 - $gates1)*factor1^2
let ota2 = (share*$wide2^2 + $band2^2 - $gates2)*factor2^2
let gates = $gates1*factor1^2 + $gates2*factor2^2
let ktc = 2*2*boltz*$kelvin*(1/c1 + c2/c1^2 + 1/c3 + c4/c3^2)*share
let total = ota1 + ota2 + gates + ktc

let ota1_uv = 1e6*sqrt(ota1)
let ota2_uv = 1e6*sqrt(ota2)
let gates_uv = 1e6*sqrt(gates)
let ktc_uv = 1e6*sqrt(ktc)
let input_uv = 1e6*sqrt(total)
echo "ota1_uv = $&ota1_uv"
echo "ota2_uv = $&ota2_uv"
echo "gates_uv = $&gates_uv"
echo "ktc_uv = $&ktc_uv"
if abs($density_hz - 1e5) < 1 & abs($density2_hz - 1e5) < 1
  echo "ota1_density_nv = $density1"
  echo "ota2_density_nv = $density2"
end
if $gate_offset_mv < 1 & unit_c > 1e-13 & cp > 0
  echo "input_uv = $&input_uv"
end
.endc
.end
