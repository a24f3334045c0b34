Noise of each OTA in the networks of its integrating and holding half periods, range from range_l
.include cells/caparrays.spice

.param range_l = 0
.param fs = {range_l > 0.5 ? 5e6 : 20e6}
.csparam fs = {fs}

* NETWORKS
* ngspice has no periodic noise analysis, so each OTA is placed in the two networks that it sees in
* a clock period, with the switches closed as in that half period, and .noise gives the density of
* the node that the end of the half period samples. Integrating, that is the summing node, whose
* value the top plates take away when they open. Holding, it is the output, which the next branch
* samples. The spectra go to raw files for the estimate, which folds and refers them.
* Every network has its own bias, so no OTA loads another's lines.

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

* OTA 1 INTEGRATING, PHASE 1
* C1 from the input and C2 from the vcm side of fb on the summing node, with the top plates' wire.
* CMFB 1 holds Cs open.
Xbias1i vdd vss rng pu vtail1i tail1i_x vbn1i vbp1i vcn1i vcp1i vcmfb01i vprn1i vprp1i vcmi1i bias
Xota1i vdd vss gate1i sum1ip v1ip v1in cmc1i vtail1i vbn1i vbp1i vcn1i vcp1i vprn1i vprp1i pu ota
Xcmfb1i vdd vss v1ip v1in cmc1i vcm vcmfb01i on off off on pu pub cmfb
XCA1ip sum1ip v1ip vss cap_ca
XCA1in sum1in v1in vss cap_ca
XC11ip sum1ip inp vss cap_c1
XC11in sum1in inn vss cap_c1
XC21ip sum1ip vcm vss cap_c2
XC21in sum1in vcm vss cap_c2
Cw_sum1ip sum1ip vss 50f $ Cw_sum1p of the parent
Cw_sum1in sum1in vss 50f $ Cw_sum1n of the parent
Cw_top1ip sum1ip vss 3f $ Cw_top1p of the parent
Cw_top1in sum1in vss 3f $ Cw_top1n of the parent
Cw_v1ip v1ip vss 8f $ Cw_v1p of the parent
Cw_v1in v1in vss 8f $ Cw_v1n of the parent

* Switches that are open in phase 1 load the nodes with their junctions and overlaps.
XM2p1i sum1ip off vcmi1i vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2n1i sum1in off vcmi1i vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5p1i sum1ip off vcmi1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5n1i sum1in off vcmi1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3p1i v1ip vcm off on vdd vss tgate wn=32 wp=64 l=0.15
XS3n1i v1in vcm off on vdd vss tgate wn=32 wp=64 l=0.15
XS7p1i v1ip vcm off on vdd vss tgate wn=20 wp=40 l=0.15
XS7n1i v1in vcm off on vdd vss tgate wn=20 wp=40 l=0.15

* OTA 1 HOLDING, PHASE 2
* CA alone on the summing node. C3 samples v1 against integrator 2's summing node, taken as AC
* ground, and CMFB 1 joins Cs.
Xbias1h vdd vss rng pu vtail1h tail1h_x vbn1h vbp1h vcn1h vcp1h vcmfb01h vprn1h vprp1h vcmi1h bias
Xota1h vdd vss gate1h sum1hp v1hp v1hn cmc1h vtail1h vbn1h vbp1h vcn1h vcp1h vprn1h vprp1h pu ota
Xcmfb1h vdd vss v1hp v1hn cmc1h vcm vcmfb01h off on on off pu pub cmfb
XCA1hp sum1hp v1hp vss cap_ca
XCA1hn sum1hn v1hn vss cap_ca
XC31hp vcmi1h v1hp vss cap_c3
XC31hn vcmi1h v1hn vss cap_c3
Cw_sum1hp sum1hp vss 50f $ Cw_sum1p of the parent
Cw_sum1hn sum1hn vss 50f $ Cw_sum1n of the parent
Cw_v1hp v1hp vss 8f $ Cw_v1p of the parent
Cw_v1hn v1hn vss 8f $ Cw_v1n of the parent
Cw_c31hp v1hp vss 3f $ Cw_c3p of the parent
Cw_c31hn v1hn vss 3f $ Cw_c3n of the parent

* Switches that are open in phase 2 load the nodes with their junctions and overlaps.
XM1p1h vcmi1h off sum1hp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1n1h vcmi1h off sum1hn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5p1h sum1hp off vcmi1h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5n1h sum1hn off vcmi1h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4p1h v1hp vcm off on vdd vss tgate wn=32 wp=64 l=0.15
XS4n1h v1hn vcm off on vdd vss tgate wn=32 wp=64 l=0.15
XS7p1h v1hp vcm off on vdd vss tgate wn=20 wp=40 l=0.15
XS7n1h v1hn vcm off on vdd vss tgate wn=20 wp=40 l=0.15

* OTA 2 INTEGRATING, PHASE 2
* C3 from v1, which OTA 1 holds, and C4 from the output on the summing node. C2 samples the output
* against vcmi through the shared fb plate, and CMFB 2 holds Cs open.
Xbias2i vdd vss rng pu tail2i_x vtail2i vbn2i vbp2i vcn2i vcp2i vcmfb02i vprn2i vprp2i vcmi2i bias
Xota2i vdd vss gate2i sum2ip out2ip out2in cmc2i vtail2i vbn2i vbp2i vcn2i vcp2i vprn2i vprp2i pu ota
Xcmfb2i vdd vss out2ip out2in cmc2i vcm vcmfb02i on off off on pu pub cmfb
XCB2ip sum2ip out2ip vss cap_cb
XCB2in sum2in out2in vss cap_cb
XC32ip sum2ip vcm vss cap_c3
XC32in sum2in vcm vss cap_c3
XC42ip sum2ip out2ip vss cap_c4
XC42in sum2in out2in vss cap_c4
XC22ip vcmi2i out2ip vss cap_c2
XC22in vcmi2i out2in vss cap_c2
Cload2ip out2ip vss 1p
Cload2in out2in vss 1p
Cw_sum2ip sum2ip vss 50f $ Cw_sum2p of the parent
Cw_sum2in sum2in vss 50f $ Cw_sum2n of the parent
Cw_top2ip sum2ip vss 3f $ Cw_top2p of the parent
Cw_top2in sum2in vss 3f $ Cw_top2n of the parent
Cw_out2ip out2ip vss 10f $ Cw_outp of the parent
Cw_out2in out2in vss 10f $ Cw_outn of the parent
Cw_fb2ip out2ip vss 5f $ Cw_fbp of the parent
Cw_fb2in out2in vss 5f $ Cw_fbn of the parent

* Switches that are open in phase 2 load the nodes with their junctions and overlaps.
XM4p2i sum2ip off vcmi2i vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4n2i sum2in off vcmi2i vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6p2i sum2ip off vcmi2i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6n2i sum2in off vcmi2i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6p2i out2ip vcm off on vdd vss tgate wn=54 wp=108 l=0.15
XS6n2i out2in vcm off on vdd vss tgate wn=54 wp=108 l=0.15
XS8p2i out2ip vcm off on vdd vss tgate wn=20 wp=40 l=0.15
XS8n2i out2in vcm off on vdd vss tgate wn=20 wp=40 l=0.15

* OTA 2 HOLDING, PHASE 1
* CB alone on the summing node and the next stage on the output. CMFB 2 joins Cs.
Xbias2h vdd vss rng pu tail2h_x vtail2h vbn2h vbp2h vcn2h vcp2h vcmfb02h vprn2h vprp2h vcmi2h bias
Xota2h vdd vss gate2h sum2hp out2hp out2hn cmc2h vtail2h vbn2h vbp2h vcn2h vcp2h vprn2h vprp2h pu ota
Xcmfb2h vdd vss out2hp out2hn cmc2h vcm vcmfb02h off on on off pu pub cmfb
XCB2hp sum2hp out2hp vss cap_cb
XCB2hn sum2hn out2hn vss cap_cb
Cload2hp out2hp vss 1p
Cload2hn out2hn vss 1p
Cw_sum2hp sum2hp vss 50f $ Cw_sum2p of the parent
Cw_sum2hn sum2hn vss 50f $ Cw_sum2n of the parent
Cw_out2hp out2hp vss 10f $ Cw_outp of the parent
Cw_out2hn out2hn vss 10f $ Cw_outn of the parent

* Switches that are open in phase 1 load the nodes with their junctions and overlaps.
XM3p2h vcmi2h off sum2hp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3n2h vcmi2h off sum2hn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6p2h sum2hp off vcmi2h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6n2h sum2hn off vcmi2h vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5p2h out2hp vcm off on vdd vss tgate wn=54 wp=108 l=0.15
XS5n2h out2hn vcm off on vdd vss tgate wn=54 wp=108 l=0.15
XS8p2h out2hp vcm off on vdd vss tgate wn=20 wp=40 l=0.15
XS8n2h out2hn vcm off on vdd vss tgate wn=20 wp=40 l=0.15

* INPUT SOURCES
* A source in series with each OTA's inp gives the transfer from the OTA's input to the sampled
* node, which turns the density of that node into the OTA's own input-referred density.
Vx1i gate1i sum1in dc 0 ac 0
Vx1h gate1h sum1hn dc 0 ac 0
Vx2i gate2i sum2in dc 0 ac 0
Vx2h gate2h sum2hn dc 0 ac 0

* DC SERVOS
* Ideal servos through 1e15 ohm set the summing nodes, and through 1e9 ohm the cmc lines, as in the
* open-loop bench. They are open above 1 mHz and made silent, so they add no noise of their own.
.subckt servo sump sumn outp outn cmc vcmi vcmfb0 vcm
Edmp sdp 0 vol='v(vcmi) - 10*(v(outp) - v(outn))'
Edmn sdn 0 vol='v(vcmi) + 10*(v(outp) - v(outn))'
Rdmp sdp sump 1e15 noisy=0
Rdmn sdn sumn 1e15 noisy=0
Ecm scm 0 vol='v(vcmfb0) + 10*((v(outp) + v(outn))/2 - v(vcm))'
Rcm scm cmc 1e9 noisy=0
.ends
Xservo1i sum1ip sum1in v1ip v1in cmc1i vcmi1i vcmfb01i vcm servo
Xservo1h sum1hp sum1hn v1hp v1hn cmc1h vcmi1h vcmfb01h vcm servo
Xservo2i sum2ip sum2in out2ip out2in cmc2i vcmi2i vcmfb02i vcm servo
Xservo2h sum2hp sum2hn out2hp out2hn cmc2h vcmi2h vcmfb02h vcm servo

* INPUT CAPACITANCE PROBE
* A fifth OTA on its own bias, outputs held at vcm and inputs driven in antiphase about vcmi,
* gives Cp per half, the OTA's own input without the wiring.
Xbiasx vdd vss rng pu vtailx vtailx2 vbnx vbpx vcnx vcpx vcmfb0x vprnx vprpx vcmix bias
Xotax vdd vss probep proben heldp heldn vcmfb0x vtailx vbnx vbpx vcnx vcpx vprnx vprpx pu ota
Vheldp heldp 0 0.9
Vheldn heldn 0 0.9
Ecmix cmixp 0 vcmix 0 1
Vprobep cmixp probep dc 0 ac 0.5
Vproben cmixp proben dc 0 ac -0.5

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
* Every floating gate of the four OTAs against the line of its own bias.
save kelvin
foreach net 1i 1h 2i 2h
  save vbn{$net} vbp{$net} xota{$net}.gn_outp xota{$net}.gn_outn xota{$net}.gp_outp xota{$net}.gp_outn
end
op
let worst = 0
foreach net 1i 1h 2i 2h
  let worst = max(worst, abs(v(xota{$net}.gn_outp) - v(vbn{$net})))
  let worst = max(worst, abs(v(xota{$net}.gn_outn) - v(vbn{$net})))
  let worst = max(worst, abs(v(xota{$net}.gp_outp) - v(vbp{$net})))
  let worst = max(worst, abs(v(xota{$net}.gp_outn) - v(vbp{$net})))
end
let gate_offset_mv = 1000*worst
let temperature = v(kelvin)
echo "gate_offset_mv = $&gate_offset_mv"
echo "kelvin = $&temperature"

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

* SPECTRA
* A save list left from the runs above keeps .noise from writing its vectors, so it is reset here.
* For each network: the density up to fs/2 with each device's share, whose pseudo-resistors are
* the floating gates' own noise, and the total above fs/2, which folds.
save all
let nyquist = fs/2
set nyquist = "$&nyquist"
noise v(sum1ip, sum1in) vinp dec 40 1e3 $nyquist 1
setplot previous
let gates = 0*onoise_spectrum
foreach device xmr1 xmr2 xmr3 xmr4
  let gates = gates + onoise.m.xota1i.{$device}.msky130_fd_pr__nfet_01v8^2
end
let gates = sqrt(gates)
write noise_1i.raw frequency onoise_spectrum gates
noise v(sum1ip, sum1in) vinp dec 20 $nyquist 1e10
let folded_uv = 1e6*onoise_total
echo "folded_1i_uv = $&folded_uv"
setplot previous
write folded_1i.raw frequency onoise_spectrum

noise v(v1hp, v1hn) vinp dec 40 1e3 $nyquist 1
setplot previous
let gates = 0*onoise_spectrum
foreach device xmr1 xmr2 xmr3 xmr4
  let gates = gates + onoise.m.xota1h.{$device}.msky130_fd_pr__nfet_01v8^2
end
let gates = sqrt(gates)
write noise_1h.raw frequency onoise_spectrum gates
noise v(v1hp, v1hn) vinp dec 20 $nyquist 1e10
let folded_uv = 1e6*onoise_total
echo "folded_1h_uv = $&folded_uv"
setplot previous
write folded_1h.raw frequency onoise_spectrum

noise v(sum2ip, sum2in) vinp dec 40 1e3 $nyquist 1
setplot previous
let gates = 0*onoise_spectrum
foreach device xmr1 xmr2 xmr3 xmr4
  let gates = gates + onoise.m.xota2i.{$device}.msky130_fd_pr__nfet_01v8^2
end
let gates = sqrt(gates)
write noise_2i.raw frequency onoise_spectrum gates
noise v(sum2ip, sum2in) vinp dec 20 $nyquist 1e10
let folded_uv = 1e6*onoise_total
echo "folded_2i_uv = $&folded_uv"
setplot previous
write folded_2i.raw frequency onoise_spectrum

noise v(out2hp, out2hn) vinp dec 40 1e3 $nyquist 1
setplot previous
let gates = 0*onoise_spectrum
foreach device xmr1 xmr2 xmr3 xmr4
  let gates = gates + onoise.m.xota2h.{$device}.msky130_fd_pr__nfet_01v8^2
end
let gates = sqrt(gates)
write noise_2h.raw frequency onoise_spectrum gates
noise v(out2hp, out2hn) vinp dec 20 $nyquist 1e10
let folded_uv = 1e6*onoise_total
echo "folded_2h_uv = $&folded_uv"
setplot previous
write folded_2h.raw frequency onoise_spectrum

* TRANSFERS
* From each series source alone to the node that its network samples.
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vx1i[acmag] = 1
ac dec 40 1e3 1e10
let transfer = mag(v(sum1ip, sum1in))
write transfer_1i.raw frequency transfer
alter @vx1i[acmag] = 0
alter @vx1h[acmag] = 1
ac dec 40 1e3 1e10
let transfer = mag(v(v1hp, v1hn))
write transfer_1h.raw frequency transfer
alter @vx1h[acmag] = 0
alter @vx2i[acmag] = 1
ac dec 40 1e3 1e10
let transfer = mag(v(sum2ip, sum2in))
write transfer_2i.raw frequency transfer
alter @vx2i[acmag] = 0
alter @vx2h[acmag] = 1
ac dec 40 1e3 1e10
let transfer = mag(v(out2hp, out2hn))
write transfer_2h.raw frequency transfer
alter @vx2h[acmag] = 0
.endc
.end
