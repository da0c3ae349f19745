* nvt follower with nvt cascode, ss -40 C, ideal gate drive
* ===========================================================================
* follower_ss.sp  Nvt follower with nvt cascode, ss -40 C, ideal gate drive
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vsup=1.62 vcas=1.5

vdd vdd 0 dc {vsup} ac 1
vc vcas 0 {vcas}
vref vref 0 1.15

* gate held by an ideal amplifier at DC, open for AC
egate gdrive 0 vref vreg 1e5
lopen gdrive gate 1e6
copen gate 0 1

* cascode and follower
xcas mid vcas vdd 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1
xfol mid gate vreg 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1
iload vreg 0 5u

* follower alone on the same supply
egate1 gdrive1 0 vref vreg1 1e5
lopen1 gdrive1 gate1 1e6
copen1 gate1 0 1
xfol1 vdd gate1 vreg1 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1
iload1 vreg1 0 5u

.control
set num_threads=1
set rndseed=1
foreach vs 1.62 1.8
  foreach vcv 1.30 1.35 1.40 1.45 1.50 1.55 1.62
    reset
    alterparam vsup = $vs
    alterparam vcas = $vcv
    reset
    option temp = -40
    op
    let vdsc = v(vdd) - v(mid)
    let vdsf = v(mid) - v(vreg)
    let vgsc = v(vcas) - v(mid)
    let vgsf = v(gate) - v(vreg)
    let satc = @m.xcas.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    let satf = @m.xfol.msky130_fd_pr__nfet_03v3_nvt[vdsat]
    let gmf = @m.xfol.msky130_fd_pr__nfet_03v3_nvt[gm]
    let gmbf = @m.xfol.msky130_fd_pr__nfet_03v3_nvt[gmbs]
    let gdsf = @m.xfol.msky130_fd_pr__nfet_03v3_nvt[gds]
    let gmc = @m.xcas.msky130_fd_pr__nfet_03v3_nvt[gm]
    let gdsc = @m.xcas.msky130_fd_pr__nfet_03v3_nvt[gds]
    let ratio_f = (gmf + gmbf)/gdsf
    let ratio_db = 20*log10(ratio_f)
    let gmid_f = gmf/5u
    let g1 = @m.xfol1.msky130_fd_pr__nfet_03v3_nvt[gm] + @m.xfol1.msky130_fd_pr__nfet_03v3_nvt[gmbs]
    let r1 = g1/@m.xfol1.msky130_fd_pr__nfet_03v3_nvt[gds]
    let r1db = 20*log10(r1)
    let vr = v(vreg)
    let vgate = v(gate)
    echo "op vdd $vs vcas $vcv vreg $&vr gate $&vgate vds_cas $&vdsc vdsat_cas $&satc vds_fol $&vdsf vdsat_fol $&satf vgs_cas $&vgsc vgs_fol $&vgsf gm_over_id $&gmid_f ratio $&ratio_f ratio_db $&ratio_db gmc_gdsc $&gmc $&gdsc single_ratio_db $&r1db"
    ac dec 5 1k 1k
    let rej = -20*log10(abs(v(vreg)))
    let rej1 = -20*log10(abs(v(vreg1)))
    echo "ac vdd $vs vcas $vcv rejection_cascoded_db $&rej rejection_single_db $&rej1"
  end
end
.endc
.end
