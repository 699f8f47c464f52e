* Level shifter flip and power-up state
* VHI rises while VCCD is still off, then VCCD rises, then the input toggles at VCCD level. At 5.5 us VCCD and
* the input are removed while the input is high.
.param vdd=5.0 vccd=1.8

vhi vhi 0 pwl 0 0 0.5u {vdd}
vcc vccd 0 pwl 0 0 1u 0 1.1u {vccd} 5.5u {vccd} 5.7u 0
vin in_s 0 pwl 0 0 2u 0 2.002u {vccd} 3u {vccd} 3.002u 0 4.5u 0 4.502u {vccd} 5.5u {vccd} 5.7u 0
rin in_s in 1k
xls vccd vhi 0 in out outb lvlshift

* battery-domain copy at the corner's battery level
vbat vbat 0 pwl 0 0 0.5u {vbat}
xlsb vccd vbat 0 in outbat outbat_b lvlshift
xnextbat nbat outbat vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input of a gate driver inverter
xnextbatn nbat outbat 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input of a gate driver inverter

* next stage, one inverter of the gate driver
xnext nx out vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input of a gate driver inverter
xnextn nx out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input of a gate driver inverter
xnextb nxb outb vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same on the complement
xnextbn nxb outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same on the complement

.tran 1n 8u
.meas tran out_unpowered_v find v(out) at=0.9u
.meas tran out_high_v find v(out) at=2.9u
.meas tran out_high_pct param='100*out_high_v/vdd'
.meas tran out_low_v find v(out) at=3.9u
.meas tran rise_s trig v(in) val={vccd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran fall_s trig v(in) val={vccd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran ivhi_na avg par('-i(vhi)*1e9') from=3.5u to=3.9u
.meas tran ivhi_high_na avg par('-i(vhi)*1e9') from=5.0u to=5.4u
.meas tran out_lost_rail_v find v(out) at=7.5u
.meas tran out_lost_bat_v find v(outbat) at=7.5u
.meas tran out_lost_v param='max(out_lost_rail_v, out_lost_bat_v)'
.meas tran bat_high_v find v(outbat) at=2.9u
.meas tran bat_high_pct param='100*bat_high_v/vbat'
.end
