Atrevo pfd phase error flag, reset pulse, UP/DN skew and charge per cycle near lock

* A 1 Tohm shunt on every node lets the operating point converge at fast, where it failed with
* the half-size pump output (gmin and source stepping). It carries 1 pA a volt.
.option method=trap rshunt=1e12

* SUPPLIES AND CONTROL
VA vdda 0 {vdd}
VD vddd 0 {vdd_lv}
VEN en_src 0 pwl(0 0 2n 0 2.1n {vdd_lv})
REN en_src en 100
VCLR clr_src 0 pwl(0 0 0.5n 0 0.6n {vdd_lv} 3n {vdd_lv} 3.1n 0)
RCLR clr_src clr 100

* REFERENCE AND FEEDBACK CLOCKS
* FB is the same 78.125 MHz clock moved by the phase error of each case.
VREF ref_src 0 pulse(0 {vdd_lv} 5n 100p 100p 6.3n 12.8n)
VFB_p05 fb_src_p05 0 pulse(0 {vdd_lv} 5.5n 100p 100p 6.3n 12.8n)
VFB_m05 fb_src_m05 0 pulse(0 {vdd_lv} 4.5n 100p 100p 6.3n 12.8n)
VFB_p07 fb_src_p07 0 pulse(0 {vdd_lv} 5.7n 100p 100p 6.3n 12.8n)
VFB_m07 fb_src_m07 0 pulse(0 {vdd_lv} 4.3n 100p 100p 6.3n 12.8n)

* CASE P05
RREF_p05 ref_src ref_p05 100
RFB_p05 fb_src_p05 fb_p05 100
xpfd_p05 ref_p05 fb_p05 en clr up_p05 upb_p05 dn_p05 dnb_p05 pherr_p05 vddd 0 pfd
xlsu_p05 up_p05 upb_p05 uph_p05 upbh_p05 vddd vdda 0 lvlshift
xlsd_p05 dn_p05 dnb_p05 dnh_p05 dnbh_p05 vddd vdda 0 lvlshift
CSW_p05_0 uph_p05 0 10f
CSW_p05_1 upbh_p05 0 10f
CSW_p05_2 dnh_p05 0 10f
CSW_p05_3 dnbh_p05 0 10f

* CASE M05
RREF_m05 ref_src ref_m05 100
RFB_m05 fb_src_m05 fb_m05 100
xpfd_m05 ref_m05 fb_m05 en clr up_m05 upb_m05 dn_m05 dnb_m05 pherr_m05 vddd 0 pfd
xlsu_m05 up_m05 upb_m05 uph_m05 upbh_m05 vddd vdda 0 lvlshift
xlsd_m05 dn_m05 dnb_m05 dnh_m05 dnbh_m05 vddd vdda 0 lvlshift
CSW_m05_0 uph_m05 0 10f
CSW_m05_1 upbh_m05 0 10f
CSW_m05_2 dnh_m05 0 10f
CSW_m05_3 dnbh_m05 0 10f

* CASE P07
RREF_p07 ref_src ref_p07 100
RFB_p07 fb_src_p07 fb_p07 100
xpfd_p07 ref_p07 fb_p07 en clr up_p07 upb_p07 dn_p07 dnb_p07 pherr_p07 vddd 0 pfd
xlsu_p07 up_p07 upb_p07 uph_p07 upbh_p07 vddd vdda 0 lvlshift
xlsd_p07 dn_p07 dnb_p07 dnh_p07 dnbh_p07 vddd vdda 0 lvlshift
CSW_p07_0 uph_p07 0 10f
CSW_p07_1 upbh_p07 0 10f
CSW_p07_2 dnh_p07 0 10f
CSW_p07_3 dnbh_p07 0 10f

* CASE M07
RREF_m07 ref_src ref_m07 100
RFB_m07 fb_src_m07 fb_m07 100
xpfd_m07 ref_m07 fb_m07 en clr up_m07 upb_m07 dn_m07 dnb_m07 pherr_m07 vddd 0 pfd
xlsu_m07 up_m07 upb_m07 uph_m07 upbh_m07 vddd vdda 0 lvlshift
xlsd_m07 dn_m07 dnb_m07 dnh_m07 dnbh_m07 vddd vdda 0 lvlshift
CSW_m07_0 uph_m07 0 10f
CSW_m07_1 upbh_m07 0 10f
CSW_m07_2 dnh_m07 0 10f
CSW_m07_3 dnbh_m07 0 10f

* CHARGE PER CYCLE NEAR LOCK
* pfd, both level shifters and cp at each phase error, VCTRL held at the 2.5 GHz point (1.4 V).
* The pumps take the bench's 10 uA reference, because with ptat_bias beside them the operating
* point failed at one corner or another, with and without a shunt on every node.
* FB moves against REF, so a positive error is REF leading.
VFB_m10 fb_src_m10 0 pulse(0 {vdd_lv} 4990p 100p 100p 6.3n 12.8n)
RREF_m10 ref_src ref_m10 100
RFB_m10 fb_src_m10 fb_m10 100
xpfd_m10 ref_m10 fb_m10 en clr up_m10 upb_m10 dn_m10 dnb_m10 pherr_m10 vddd 0 pfd
xlsu_m10 up_m10 upb_m10 uph_m10 upbh_m10 vddd vdda 0 lvlshift
xlsd_m10 dn_m10 dnb_m10 dnh_m10 dnbh_m10 vddd vdda 0 lvlshift
xcp_m10 uph_m10 upbh_m10 dnh_m10 dnbh_m10 iref 0 vpre_m10 vc_m10 vdda 0 cp
VC_m10 vc_m10 0 1.4
VFB_q0 fb_src_q0 0 pulse(0 {vdd_lv} 5000p 100p 100p 6.3n 12.8n)
RREF_q0 ref_src ref_q0 100
RFB_q0 fb_src_q0 fb_q0 100
xpfd_q0 ref_q0 fb_q0 en clr up_q0 upb_q0 dn_q0 dnb_q0 pherr_q0 vddd 0 pfd
xlsu_q0 up_q0 upb_q0 uph_q0 upbh_q0 vddd vdda 0 lvlshift
xlsd_q0 dn_q0 dnb_q0 dnh_q0 dnbh_q0 vddd vdda 0 lvlshift
xcp_q0 uph_q0 upbh_q0 dnh_q0 dnbh_q0 iref 0 vpre_q0 vc_q0 vdda 0 cp
VC_q0 vc_q0 0 1.4
VFB_p10 fb_src_p10 0 pulse(0 {vdd_lv} 5010p 100p 100p 6.3n 12.8n)
RREF_p10 ref_src ref_p10 100
RFB_p10 fb_src_p10 fb_p10 100
xpfd_p10 ref_p10 fb_p10 en clr up_p10 upb_p10 dn_p10 dnb_p10 pherr_p10 vddd 0 pfd
xlsu_p10 up_p10 upb_p10 uph_p10 upbh_p10 vddd vdda 0 lvlshift
xlsd_p10 dn_p10 dnb_p10 dnh_p10 dnbh_p10 vddd vdda 0 lvlshift
xcp_p10 uph_p10 upbh_p10 dnh_p10 dnbh_p10 iref 0 vpre_p10 vc_p10 vdda 0 cp
VC_p10 vc_p10 0 1.4

* TIME GRID
* These FB edges drive no case, but their breakpoints keep time points at 20 and 40 ps either side
* of the REF edge. Without them kpd_ratio at fast read 1.675 against 1.705 at the same 4 ps step.
VGRID_m40 grid_m40 0 pulse(0 {vdd_lv} 4960p 100p 100p 6.3n 12.8n)
RGRID_m40 grid_m40 0 1k
VGRID_m20 grid_m20 0 pulse(0 {vdd_lv} 4980p 100p 100p 6.3n 12.8n)
RGRID_m20 grid_m20 0 1k
VGRID_p20 grid_p20 0 pulse(0 {vdd_lv} 5020p 100p 100p 6.3n 12.8n)
RGRID_p20 grid_p20 0 1k
VGRID_p40 grid_p40 0 pulse(0 {vdd_lv} 5040p 100p 100p 6.3n 12.8n)
RGRID_p40 grid_p40 0 1k

* DC PUMP CURRENT
* UP or DN held on at 2.5 V levels, as the level shifters deliver them.
xcp_up vdda 0 0 vdda iref 0 vpre_up vc_up vdda 0 cp
VC_up vc_up 0 1.4
xcp_dn 0 vdda vdda 0 iref 0 vpre_dn vc_dn vdda 0 cp
VC_dn vc_dn 0 1.4

* PUMP REFERENCE
IREF iref 0 10u
XMREF iref iref vdda vdda sg13_hv_pmos w=2u l=2u ng=1 m=1

* A 10 ps step moved the gain by 10 % against a 2 ps step, 4 ps stays within 1 %.
.tran 4p 25n 0 4p

* FLAG AT START AND END
* A case counts as set only if CLR left its flag clear before the first edge.
.meas tran start_p05 find v(pherr_p05) at=4.9n
.meas tran end_p05 find v(pherr_p05) at=24.9n
.meas tran pherr_p05 param='(start_p05 < 0.5*vdd_lv) && (end_p05 > 0.5*vdd_lv) ? 1 : 0'
.meas tran start_m05 find v(pherr_m05) at=4.9n
.meas tran end_m05 find v(pherr_m05) at=24.9n
.meas tran pherr_m05 param='(start_m05 < 0.5*vdd_lv) && (end_m05 > 0.5*vdd_lv) ? 1 : 0'
.meas tran start_p07 find v(pherr_p07) at=4.9n
.meas tran end_p07 find v(pherr_p07) at=24.9n
.meas tran pherr_p07 param='(start_p07 < 0.5*vdd_lv) && (end_p07 > 0.5*vdd_lv) ? 1 : 0'
.meas tran start_m07 find v(pherr_m07) at=4.9n
.meas tran end_m07 find v(pherr_m07) at=24.9n
.meas tran pherr_m07 param='(start_m07 < 0.5*vdd_lv) && (end_m07 > 0.5*vdd_lv) ? 1 : 0'

* RESET PULSE AND SKEW AT ZERO ERROR
.meas tran reset_width trig v(up_q0) val='0.5*vdd_lv' rise=2 targ v(up_q0) val='0.5*vdd_lv' fall=2
.meas tran skew_rise trig v(up_q0) val='0.5*vdd_lv' rise=2 targ v(dn_q0) val='0.5*vdd_lv' rise=2
.meas tran skew_fall trig v(up_q0) val='0.5*vdd_lv' fall=2 targ v(dn_q0) val='0.5*vdd_lv' fall=2
.meas tran reset_pulse_ps param='reset_width*1e12'
.meas tran updn_skew_ps param='max(abs(skew_rise), abs(skew_fall))*1e12'

* CHARGE PER CYCLE
* ngspice counts a source's current from its positive node, so i(VC) is what the pump drives into VCTRL.
.meas tran charge_m10 integ i(VC_m10) from=11.4n to=24.2n
.meas tran charge_q0 integ i(VC_q0) from=11.4n to=24.2n
.meas tran charge_p10 integ i(VC_p10) from=11.4n to=24.2n
.meas tran current_up avg i(VC_up) from=11.4n to=24.2n
.meas tran current_dn avg i(VC_dn) from=11.4n to=24.2n
.meas tran icp_ua param='(current_up - current_dn)/2*1e6'
.meas tran kpd_ua param='(charge_p10 - charge_m10)/20e-12*1e6'
.meas tran kpd_ratio param='kpd_ua/icp_ua'
.meas tran offset_ps param='-charge_q0/kpd_ua*1e18'

.end
