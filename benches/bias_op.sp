bias_op: bias operating point, saturation margins and balanced-point gains
* ==============================================================================
* bias_op.sp  Bias operating point and delay-cell gain at balance
* ==============================================================================
* The cell under test has its input common mode slaved to its own output
* common mode by an ideal VCVS, so it rests at the balanced point that an
* enabled ring starts from. The VCVS is a bench instrument, not part of the
* IP, and sets the common mode only. A second cell, opened at its inputs,
* sits at the same point and gives the common-mode gain of one cell, whose
* fourth power is the ring's common-mode loop gain.
* The device probes exist only in the schematics, so this bench includes the
* core's cell schematics itself and never runs on the extracted core. Its
* figures, balanced_gain among them, are schematic figures without the core's
* wiring (about 7.4 fF a ring node, 30 fF on Vbp and 23 fF on Vbn extracted).

.include cells/qvco_bias.spice
.include cells/qvco_replica.spice
.include cells/qvco_ota.spice
.include cells/qvco_bias_diode.spice
.include cells/qvco_delay_cell.spice

.param itune = 20u

* supply
Vdd vdd 0 {vdd}

* tuning current behind 1 Mohm and 1 pF
Iitune itune 0 {itune}
Ritune itune 0 1meg
Citune itune 0 1p

XBIAS itune vbn vrep vrep vdd 0 qvco_bias

* cell at its balanced point
Ecm  vcm 0 value={(v(outp)+v(outn))/2}
Vdp  inp vcm dc 0 ac 0.5
Vdn  inn vcm dc 0 ac -0.5
XC   inp inn outp outn 0 0 tail itune vbn vdd 0 qvco_delay_cell

* copy opened at its inputs, common-mode drive only; vcm carries no ac,
* since the cell under test is driven differentially
Vcmac incm vcm dc 0 ac 1
XD   incm incm cmp cmn 0 0 cmtail itune vbn vdd 0 qvco_delay_cell

.control
echo "bias_op: schematic core cells, not the extracted core"
op
let m_ota_tail = @m.xbias.xota.xpt.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xota.xpt.msky130_fd_pr__pfet_01v8[vdsat]
let m_ota_in1  = @m.xbias.xota.xp1.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xota.xp1.msky130_fd_pr__pfet_01v8[vdsat]
let m_ota_in2  = @m.xbias.xota.xp2.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xota.xp2.msky130_fd_pr__pfet_01v8[vdsat]
let m_ota_mir1 = @m.xbias.xota.xn1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xota.xn1.msky130_fd_pr__nfet_01v8[vdsat]
let m_ota_mir2 = @m.xbias.xota.xn2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xota.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let m_rep_tail = @m.xbias.xrep.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xrep.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let m_cell_tail = @m.xc.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xc.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let ota_tail_mv  = 1e3*abs(@m.xbias.xota.xpt.msky130_fd_pr__pfet_01v8[vds]) - 1e3*abs(@m.xbias.xota.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let ota_in1_mv   = 1e3*abs(@m.xbias.xota.xp1.msky130_fd_pr__pfet_01v8[vds]) - 1e3*abs(@m.xbias.xota.xp1.msky130_fd_pr__pfet_01v8[vdsat])
let ota_in2_mv   = 1e3*abs(@m.xbias.xota.xp2.msky130_fd_pr__pfet_01v8[vds]) - 1e3*abs(@m.xbias.xota.xp2.msky130_fd_pr__pfet_01v8[vdsat])
let ota_mir1_mv  = 1e3*m_ota_mir1
let ota_mir2_mv  = 1e3*m_ota_mir2
let rep_tail_mv  = 1e3*m_rep_tail
let cell_tail_mv = 1e3*m_cell_tail
let offset_mv = 1e3*(v(vrep) - v(itune))
echo "sat_ota_tail_mv = $&ota_tail_mv"
echo "sat_ota_in1_mv = $&ota_in1_mv"
echo "sat_ota_in2_mv = $&ota_in2_mv"
echo "sat_ota_mirror1_mv = $&ota_mir1_mv"
echo "sat_ota_mirror2_mv = $&ota_mir2_mv"
echo "sat_replica_tail_mv = $&rep_tail_mv"
echo "sat_cell_tail_mv = $&cell_tail_mv"
echo "replica_offset_mv = $&offset_mv"
ac dec 10 1e3 1e10
let gain = abs(v(outp) - v(outn))
meas ac diff_gain find gain at=1e3
echo "diff_gain_balanced = $&diff_gain"
let cm = abs((v(cmp) + v(cmn))/2)
meas ac cm_gain find cm at=1e3
let cm_loop = cm_gain^4
echo "cm_gain = $&cm_gain"
echo "cm_loop_gain = $&cm_loop"
.endc
.end
