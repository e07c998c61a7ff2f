ota_op: operating point of every device group and the hand estimates of gain, UGF and poles

* The loop of ota_loop (unity feedback through 0.3 V level shifts, 2 pF per output). For the
* first unit of each group: drain current, gm/Id, and Vds - Vdsat (magnitudes, in mV). Then the
* figures of design review finding 4 and the hand estimates that the datasheet compares with
* ota_ac and ota_loop. Reads devices by their schematic names, so it runs on the schematic.

.param vcmi = 0.3
Vdd vdd 0 dc {vdd}
Vss vss 0 dc 0
Vcm vcm 0 dc 0.6
Ibias vdd ibias dc 2.5u
Xdut inp inn outp outn vcm ibias vdd vss ota
Cloadp outp 0 2p
Cloadn outn 0 2p
Efbn fbn 0 outp 0 1
Vlsn fbn inn dc {vcmi}
Efbp fbp 0 outn 0 1
Vlsp fbp inp dc {vcmi}

.nodeset v(outp)=0.6 v(outn)=0.6 v(inp)=0.3 v(inn)=0.3 v(xdut.vs)=0.6 v(xdut.xamp.st)=0.73
+ v(xdut.xamp.fp)=0.17 v(xdut.xamp.fn)=0.17 v(xdut.xamp.dp)=0.585 v(xdut.xamp.dn)=0.585
+ v(xdut.xamp.dpx)=0.216 v(xdut.xamp.dnx)=0.216 v(xdut.xamp.e1)=0.69 v(xdut.xamp.e2)=0.69
+ v(xdut.xamp.et)=0.12 v(xdut.xamp.tp)=0.98 v(xdut.xamp.tn)=0.98 v(xdut.xamp.vbp)=0.69
+ v(xdut.xamp.vc)=0.54 v(xdut.xamp.vcn)=0.75 v(xdut.xamp.vcp)=0.37 v(xdut.xsense.rp1)=0.6
+ v(xdut.xsense.rp2)=0.6 v(xdut.xsense.rp3)=0.6 v(xdut.xsense.rp4)=0.6 v(xdut.xsense.rp5)=0.6
+ v(xdut.xsense.rp6)=0.6 v(xdut.xsense.rp7)=0.6 v(xdut.xsense.rn1)=0.6 v(xdut.xsense.rn2)=0.6
+ v(xdut.xsense.rn3)=0.6 v(xdut.xsense.rn4)=0.6 v(xdut.xsense.rn5)=0.6 v(xdut.xsense.rn6)=0.6
+ v(xdut.xsense.rn7)=0.6

.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
echo "supply_ua = $&supply_ua"
foreach node st fp dp dpx vc tp e1 e2 et vbp vcn vcp
  let vn = v(xdut.xamp.$node)
  echo "v_$node = $&vn"
end
let vn = v(xdut.vs)
echo "v_vs = $&vn"
* xpa1: pair A half (INP, to FN), 16 units
let id_ua = abs(@m.xdut.xamp.xpair.xpa1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xpair.xpa1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xpair.xpa1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xpair.xpa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xpair.xpa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xpa1_id_ua = $&id_ua"
echo "xpa1_gm_over_id = $&gm_id"
echo "xpa1_vds_margin_mv = $&margin_mv"
* xpb1: pair B half (INP, to DPX), 16 units
let id_ua = abs(@m.xdut.xamp.xpair.xpb1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xpair.xpb1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xpair.xpb1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xpair.xpb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xpair.xpb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xpb1_id_ua = $&id_ua"
echo "xpb1_gm_over_id = $&gm_id"
echo "xpb1_vds_margin_mv = $&margin_mv"
* xt1: tail, 14 units
let id_ua = abs(@m.xdut.xamp.xt1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xt1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xt1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xt1_id_ua = $&id_ua"
echo "xt1_gm_over_id = $&gm_id"
echo "xt1_vds_margin_mv = $&margin_mv"
* xdp: recycling diode, 1 unit
let id_ua = abs(@m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xdp_id_ua = $&id_ua"
echo "xdp_gm_over_id = $&gm_id"
echo "xdp_vds_margin_mv = $&margin_mv"
* xkdp: diode cascode, 1 unit
let id_ua = abs(@m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xkdp_id_ua = $&id_ua"
echo "xkdp_gm_over_id = $&gm_id"
echo "xkdp_vds_margin_mv = $&margin_mv"
* xqp1: diode top current, 2 units
let id_ua = abs(@m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xqp1_id_ua = $&id_ua"
echo "xqp1_gm_over_id = $&gm_id"
echo "xqp1_vds_margin_mv = $&margin_mv"
* xsp1: folding sink, 4 units
let id_ua = abs(@m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xsp1_id_ua = $&id_ua"
echo "xsp1_gm_over_id = $&gm_id"
echo "xsp1_vds_margin_mv = $&margin_mv"
* xcp1: CMFB steal, 2 units
let id_ua = abs(@m.xdut.xamp.xcp1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xcp1.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xcp1.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xcp1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xcp1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xcp1_id_ua = $&id_ua"
echo "xcp1_gm_over_id = $&gm_id"
echo "xcp1_vds_margin_mv = $&margin_mv"
* xip1: CMFB add, 2 units
let id_ua = abs(@m.xdut.xamp.xip1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xip1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xip1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xip1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xip1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xip1_id_ua = $&id_ua"
echo "xip1_gm_over_id = $&gm_id"
echo "xip1_vds_margin_mv = $&margin_mv"
* xkp1: nfet cascode, 4 units
let id_ua = abs(@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xkp1_id_ua = $&id_ua"
echo "xkp1_gm_over_id = $&gm_id"
echo "xkp1_vds_margin_mv = $&margin_mv"
* xup1: pfet cascode, 4 units
let id_ua = abs(@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xup1_id_ua = $&id_ua"
echo "xup1_gm_over_id = $&gm_id"
echo "xup1_vds_margin_mv = $&margin_mv"
* xlp1: pfet load, 6 units
let id_ua = abs(@m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xlp1_id_ua = $&id_ua"
echo "xlp1_gm_over_id = $&gm_id"
echo "xlp1_vds_margin_mv = $&margin_mv"
* xb01: bias input diode, 2 units
let id_ua = abs(@m.xdut.xamp.xb01.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb01.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb01.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb01.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb01.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xb01_id_ua = $&id_ua"
echo "xb01_gm_over_id = $&gm_id"
echo "xb01_vds_margin_mv = $&margin_mv"
* xb11: bias to VBP, 2 units
let id_ua = abs(@m.xdut.xamp.xb11.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb11.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb11.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb11.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xb11_id_ua = $&id_ua"
echo "xb11_gm_over_id = $&gm_id"
echo "xb11_vds_margin_mv = $&margin_mv"
* xb21: VBP diode, 2 units
let id_ua = abs(@m.xdut.xamp.xb21.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb21.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb21.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb21.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb21.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xb21_id_ua = $&id_ua"
echo "xb21_gm_over_id = $&gm_id"
echo "xb21_vds_margin_mv = $&margin_mv"
* xb31: bias to VCN, 4 units
let id_ua = abs(@m.xdut.xamp.xb31.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb31.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb31.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb31.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb31.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xb31_id_ua = $&id_ua"
echo "xb31_gm_over_id = $&gm_id"
echo "xb31_vds_margin_mv = $&margin_mv"
* xb4: VCN diode, 1 unit
let id_ua = abs(@m.xdut.xamp.xb4.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb4.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb4.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb4.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xb4_id_ua = $&id_ua"
echo "xb4_gm_over_id = $&gm_id"
echo "xb4_vds_margin_mv = $&margin_mv"
* xb5: bias to VCP, 1 unit
let id_ua = abs(@m.xdut.xamp.xb5.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb5.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb5.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb5.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xb5_id_ua = $&id_ua"
echo "xb5_gm_over_id = $&gm_id"
echo "xb5_vds_margin_mv = $&margin_mv"
* xb6: VCP diode, 1 unit
let id_ua = abs(@m.xdut.xamp.xb6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xb6.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xb6.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xb6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xb6.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xb6_id_ua = $&id_ua"
echo "xb6_gm_over_id = $&gm_id"
echo "xb6_vds_margin_mv = $&margin_mv"
* xe11: error pair, sensed side, 2 units
let id_ua = abs(@m.xdut.xamp.xe11.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xe11.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xe11.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xe11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xe11.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xe11_id_ua = $&id_ua"
echo "xe11_gm_over_id = $&gm_id"
echo "xe11_vds_margin_mv = $&margin_mv"
* xe21: error pair, VCM side, 2 units
let id_ua = abs(@m.xdut.xamp.xe21.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xe21.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xe21.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xe21.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xe21.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xe21_id_ua = $&id_ua"
echo "xe21_gm_over_id = $&gm_id"
echo "xe21_vds_margin_mv = $&margin_mv"
* xet1: error pair tail, 4 units
let id_ua = abs(@m.xdut.xamp.xet1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xet1.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xet1.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xet1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xet1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xet1_id_ua = $&id_ua"
echo "xet1_gm_over_id = $&gm_id"
echo "xet1_vds_margin_mv = $&margin_mv"
* xl11: error load E1, 6 units
let id_ua = abs(@m.xdut.xamp.xl11.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xl11.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xl11.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xl11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xl11.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xl11_id_ua = $&id_ua"
echo "xl11_gm_over_id = $&gm_id"
echo "xl11_vds_margin_mv = $&margin_mv"
* xl21: error load E2, 6 units
let id_ua = abs(@m.xdut.xamp.xl21.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xl21.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xl21.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xl21.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xl21.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xl21_id_ua = $&id_ua"
echo "xl21_gm_over_id = $&gm_id"
echo "xl21_vds_margin_mv = $&margin_mv"
* xl31: steal drive, 8 units
let id_ua = abs(@m.xdut.xamp.xl31.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xl31.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xl31.msky130_fd_pr__pfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xl31.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xl31.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "xl31_id_ua = $&id_ua"
echo "xl31_gm_over_id = $&gm_id"
echo "xl31_vds_margin_mv = $&margin_mv"
* xcd1: steal diode, 2 units
let id_ua = abs(@m.xdut.xamp.xcd1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let gm_id = @m.xdut.xamp.xcd1.msky130_fd_pr__nfet_01v8_lvt[gm] / abs(@m.xdut.xamp.xcd1.msky130_fd_pr__nfet_01v8_lvt[id])
let margin_mv = (abs(@m.xdut.xamp.xcd1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xamp.xcd1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "xcd1_id_ua = $&id_ua"
echo "xcd1_gm_over_id = $&gm_id"
echo "xcd1_vds_margin_mv = $&margin_mv"

* Finding 4 and the hand estimates of the cross-checks. Per side: the pair's gm (A half plus
* the B half through the 1:4 mirror), the conductances at the folding node FP (the A half of
* INN and the sinks) and the output, the folding-node pole from the cascodes' gm and the node's
* capacitance, and the mirror pole from the diode's gm and the capacitance of its gate node DP.
let gm_a = 16 * @m.xdut.xamp.xpair.xpa1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_b = 16 * @m.xdut.xamp.xpair.xpb1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_eff = gm_a + 4 * gm_b
let gds_pair = 16 * @m.xdut.xamp.xpair.xna1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_sink = 4 * @m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gds_casc = 4 * @m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_casc = 4 * (@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[gmbs])
let gds_pcasc = 4 * @m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_pcasc = 4 * (@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[gmbs])
let gds_load = 6 * @m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[gds]
let r_n = (gm_casc + gds_casc) / (gds_casc * (gds_pair + gds_sink))
let r_p = (gm_pcasc + gds_pcasc) / (gds_pcasc * gds_load)
let r_sense = 10e6
let r_out = 1 / (1 / r_n + 1 / r_p + 1 / r_sense)
let gain_est_db = db(gm_eff * r_out)
let c_fp = 4 * (@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[capbs]) + 4 * (@m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[capbd]) + 16 * (@m.xdut.xamp.xpair.xna1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xamp.xpair.xna1.msky130_fd_pr__pfet_01v8_lvt[capbd])
let f_fold_mhz = gm_casc / (2 * pi * c_fp) / 1e6
let c_dp = @m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[cgg] + 4 * @m.xdut.xamp.xsp1.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xamp.xkdp.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xamp.xqp1.msky130_fd_pr__pfet_01v8_lvt[capbd]
let f_mirror_mhz = @m.xdut.xamp.xdp.msky130_fd_pr__nfet_01v8_lvt[gm] / (2 * pi * c_dp) / 1e6
let c_tp = 4 * (@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[css] + @m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[capbs]) + 6 * (@m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xamp.xlp1.msky130_fd_pr__pfet_01v8_lvt[capbd])
let f_tp_mhz = gm_pcasc / (2 * pi * c_tp) / 1e6
let c_out = 4 * (@m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdut.xamp.xkp1.msky130_fd_pr__nfet_01v8_lvt[capbd]) + 4 * (@m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdut.xamp.xup1.msky130_fd_pr__pfet_01v8_lvt[capbd]) + 103e-15
let ugf_est_mhz = gm_eff / (2 * pi * (2e-12 + c_out)) / 1e6
* the same with the B half's path rolled off by the mirror pole, by fixed-point steps
let ugf_mirror_mhz = ugf_est_mhz
let k = 0
while k < 6
  let ugf_mirror_mhz = (gm_a + 4 * gm_b / sqrt(1 + (ugf_mirror_mhz / f_mirror_mhz)^2)) / (2 * pi * (2e-12 + c_out)) / 1e6 / sqrt(1 + (ugf_mirror_mhz / f_fold_mhz)^2)
  let k = k + 1
end
* phase margin: 90 deg less the folding pole, the pfet cascodes' source pole and the mirror's
* pole-zero pair (zero at 5 times the pole), at the estimated crossing
let pm_est_deg = 90 - 180 / pi * (atan(ugf_mirror_mhz / f_fold_mhz) + atan(ugf_mirror_mhz / f_tp_mhz) + atan(ugf_mirror_mhz / f_mirror_mhz) - atan(ugf_mirror_mhz / (5 * f_mirror_mhz)))
let gm_eff_us = gm_eff * 1e6
let gds_pair_us = gds_pair * 1e6
let gds_sink_us = gds_sink * 1e6
let gds_casc_us = gds_casc * 1e6
let gm_casc_us = gm_casc * 1e6
let r_out_mohm = r_out / 1e6
let c_fp_ff = c_fp * 1e15
let c_dp_ff = c_dp * 1e15
let c_out_ff = c_out * 1e15
echo "gm_eff_us = $&gm_eff_us"
echo "gds_pair_us = $&gds_pair_us"
echo "gds_sink_us = $&gds_sink_us"
echo "gds_casc_us = $&gds_casc_us"
echo "gm_casc_us = $&gm_casc_us"
echo "r_out_mohm = $&r_out_mohm"
echo "gain_est_db = $&gain_est_db"
echo "c_fold_ff = $&c_fp_ff"
echo "f_fold_mhz = $&f_fold_mhz"
echo "c_mirror_ff = $&c_dp_ff"
echo "f_mirror_mhz = $&f_mirror_mhz"
let c_tp_ff = c_tp * 1e15
echo "c_tp_ff = $&c_tp_ff"
echo "f_tp_mhz = $&f_tp_mhz"
echo "c_out_ff = $&c_out_ff"
echo "ugf_est_mhz = $&ugf_est_mhz"
echo "ugf_mirror_mhz = $&ugf_mirror_mhz"
echo "pm_est_deg = $&pm_est_deg"
.endc
.end
