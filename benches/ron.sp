sampling switch and zero switch on-resistance

.option method=gear reltol=1e-4

* clock buffer from kit inverters, TRKB one stage after TRK
.subckt clock_buffer VDD CLK TRK TRKB
xdrive clockb CLK VDD 0 sg13g2_inv_2
xtrack TRK clockb VDD 0 sg13g2_inv_4
xtrackb TRKB TRK VDD 0 sg13g2_inv_4
.ends

* on-resistance, held in track, 100 uA through the switch
vhold hold_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
rhold hold_source hold 50
vsupply_ron supply_ron 0 {vdd}
rsupply_ron supply_ron vdd_ron 1
xbuffer_ron vdd_ron hold trk_ron trkb_ron clock_buffer
.subckt ron_probe VDD TRK TRKB IN OUT level=0.6
vlevel source 0 {level}
rlevel source IN 50
xswitch VDD 0 TRK TRKB IN OUT bootstrap_switch
iforce OUT 0 100u
.ends
xron1 vdd_ron trk_ron trkb_ron in_ron1 out_ron1 ron_probe level=0.2
xron2 vdd_ron trk_ron trkb_ron in_ron2 out_ron2 ron_probe level=0.4
xron3 vdd_ron trk_ron trkb_ron in_ron3 out_ron3 ron_probe level=0.6
xron4 vdd_ron trk_ron trkb_ron in_ron4 out_ron4 ron_probe level=0.8
xron5 vdd_ron trk_ron trkb_ron in_ron5 out_ron5 ron_probe level=1.0

* zero switch on-resistance at the common mode, 2 uA through it
xzero_on_drive zerob_on hold vdd_ron 0 sg13g2_inv_1
xzerob_on_drive zero_on zerob_on vdd_ron 0 sg13g2_inv_1
vshort short_source 0 {vcm}
rshort short_source short_a 50
xzero_on vdd_ron 0 zero_on zerob_on short_a short_b zero_switch
ishort short_b 0 2u

.meas tran ron_ohm find par('(v(in_ron1)-v(out_ron1))/100u') at=25n
.meas tran ron_ohm find par('(v(in_ron2)-v(out_ron2))/100u') at=25n
.meas tran ron_ohm find par('(v(in_ron3)-v(out_ron3))/100u') at=25n
.meas tran ron_ohm find par('(v(in_ron4)-v(out_ron4))/100u') at=25n
.meas tran ron_ohm find par('(v(in_ron5)-v(out_ron5))/100u') at=25n
.meas tran zero_ron_ohm find par('(v(short_a)-v(short_b))/2u') at=25n

.tran 50p 26n
.end
