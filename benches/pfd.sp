Atrevo pfd phase error flag, reset pulse and UP/DN skew

.option method=trap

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
VFB_z fb_src_z 0 pulse(0 {vdd_lv} 5n 100p 100p 6.3n 12.8n)
VFB_p05 fb_src_p05 0 pulse(0 {vdd_lv} 5.5n 100p 100p 6.3n 12.8n)
VFB_m05 fb_src_m05 0 pulse(0 {vdd_lv} 4.5n 100p 100p 6.3n 12.8n)
VFB_p07 fb_src_p07 0 pulse(0 {vdd_lv} 5.7n 100p 100p 6.3n 12.8n)
VFB_m07 fb_src_m07 0 pulse(0 {vdd_lv} 4.3n 100p 100p 6.3n 12.8n)

* CASE Z
RREF_z ref_src ref_z 100
RFB_z fb_src_z fb_z 100
xpfd_z ref_z fb_z en clr up_z upb_z dn_z dnb_z pherr_z vddd 0 pfd
xlsu_z up_z upb_z uph_z upbh_z vddd vdda 0 lvlshift
xlsd_z dn_z dnb_z dnh_z dnbh_z vddd vdda 0 lvlshift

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

* PUMP AND FILTER ON THE ZERO ERROR CASE
IREF iref 0 10u
XMREF iref iref vdda vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
VPRESET preset_src 0 0
RPRESET preset_src preset 1k
xcp uph_z upbh_z dnh_z dnbh_z iref preset vpre vctrl vdda 0 cp
xlpf vctrl 0 lpf
.ic v(vctrl)=1.2

.tran 10p 44n

* FLAG AT START AND END
* A case counts as set only if CLR left its flag clear before the first edge.
.meas tran start_p05 find v(pherr_p05) at=4.9n
.meas tran end_p05 find v(pherr_p05) at=43.9n
.meas tran pherr_p05 param='(start_p05 < 0.5*vdd_lv) && (end_p05 > 0.5*vdd_lv) ? 1 : 0'
.meas tran start_m05 find v(pherr_m05) at=4.9n
.meas tran end_m05 find v(pherr_m05) at=43.9n
.meas tran pherr_m05 param='(start_m05 < 0.5*vdd_lv) && (end_m05 > 0.5*vdd_lv) ? 1 : 0'
.meas tran start_p07 find v(pherr_p07) at=4.9n
.meas tran end_p07 find v(pherr_p07) at=43.9n
.meas tran pherr_p07 param='(start_p07 < 0.5*vdd_lv) && (end_p07 > 0.5*vdd_lv) ? 1 : 0'
.meas tran start_m07 find v(pherr_m07) at=4.9n
.meas tran end_m07 find v(pherr_m07) at=43.9n
.meas tran pherr_m07 param='(start_m07 < 0.5*vdd_lv) && (end_m07 > 0.5*vdd_lv) ? 1 : 0'

* RESET PULSE AND SKEW AT ZERO ERROR
.meas tran reset_width trig v(up_z) val='0.5*vdd_lv' rise=2 targ v(up_z) val='0.5*vdd_lv' fall=2
.meas tran skew_rise trig v(up_z) val='0.5*vdd_lv' rise=2 targ v(dn_z) val='0.5*vdd_lv' rise=2
.meas tran skew_fall trig v(up_z) val='0.5*vdd_lv' fall=2 targ v(dn_z) val='0.5*vdd_lv' fall=2
.meas tran reset_pulse_ps param='reset_width*1e12'
.meas tran updn_skew_ps param='max(abs(skew_rise), abs(skew_fall))*1e12'

.end
