inverter diffusion check, the kit's extracted cells against schematic copies with and without the diffusion

.include include.sp
.csparam wire_used={wire}

vsupply vdd 0 {vdd}
vin a 0 pwl(0 0 100p 0 110p {vdd} 400p {vdd} 410p 0)

* INVx2_ASAP7_75t_R into load1
xx2_extracted_1 0 vdd a x2_extracted_1 INVx2_ASAP7_75t_R
cx2_extracted_1 x2_extracted_1 0 {load1*cscale}
Cw_x2_extracted_1 x2_extracted_1 0 {wire*cscale}
xx2_schematic_1 0 vdd a x2_schematic_1 INVx2_ASAP7_75t_R_schematic
cx2_schematic_1 x2_schematic_1 0 {load1*cscale}
Cw_x2_schematic_1 x2_schematic_1 0 {wire*cscale}
xx2_bare_1 0 vdd a x2_bare_1 INVx2_ASAP7_75t_R_bare
cx2_bare_1 x2_bare_1 0 {load1*cscale}
Cw_x2_bare_1 x2_bare_1 0 {wire*cscale}

* INVx2_ASAP7_75t_R into load2
xx2_extracted_2 0 vdd a x2_extracted_2 INVx2_ASAP7_75t_R
cx2_extracted_2 x2_extracted_2 0 {load2*cscale}
Cw_x2_extracted_2 x2_extracted_2 0 {wire*cscale}
xx2_schematic_2 0 vdd a x2_schematic_2 INVx2_ASAP7_75t_R_schematic
cx2_schematic_2 x2_schematic_2 0 {load2*cscale}
Cw_x2_schematic_2 x2_schematic_2 0 {wire*cscale}
xx2_bare_2 0 vdd a x2_bare_2 INVx2_ASAP7_75t_R_bare
cx2_bare_2 x2_bare_2 0 {load2*cscale}
Cw_x2_bare_2 x2_bare_2 0 {wire*cscale}

* INVx8_ASAP7_75t_R into load1
xx8_extracted_1 0 vdd a x8_extracted_1 INVx8_ASAP7_75t_R
cx8_extracted_1 x8_extracted_1 0 {load1*cscale}
Cw_x8_extracted_1 x8_extracted_1 0 {wire*cscale}
xx8_schematic_1 0 vdd a x8_schematic_1 INVx8_ASAP7_75t_R_schematic
cx8_schematic_1 x8_schematic_1 0 {load1*cscale}
Cw_x8_schematic_1 x8_schematic_1 0 {wire*cscale}
xx8_bare_1 0 vdd a x8_bare_1 INVx8_ASAP7_75t_R_bare
cx8_bare_1 x8_bare_1 0 {load1*cscale}
Cw_x8_bare_1 x8_bare_1 0 {wire*cscale}

* INVx8_ASAP7_75t_R into load2
xx8_extracted_2 0 vdd a x8_extracted_2 INVx8_ASAP7_75t_R
cx8_extracted_2 x8_extracted_2 0 {load2*cscale}
Cw_x8_extracted_2 x8_extracted_2 0 {wire*cscale}
xx8_schematic_2 0 vdd a x8_schematic_2 INVx8_ASAP7_75t_R_schematic
cx8_schematic_2 x8_schematic_2 0 {load2*cscale}
Cw_x8_schematic_2 x8_schematic_2 0 {wire*cscale}
xx8_bare_2 0 vdd a x8_bare_2 INVx8_ASAP7_75t_R_bare
cx8_bare_2 x8_bare_2 0 {load2*cscale}
Cw_x8_bare_2 x8_bare_2 0 {wire*cscale}

.tran 0.1p 700p

.meas tran fall_x2_extracted_1 trig v(a) val={vdd/2} rise=1 targ v(x2_extracted_1) val={vdd/2} fall=1
.meas tran rise_x2_extracted_1 trig v(a) val={vdd/2} fall=1 targ v(x2_extracted_1) val={vdd/2} rise=1
.meas tran fall_x2_schematic_1 trig v(a) val={vdd/2} rise=1 targ v(x2_schematic_1) val={vdd/2} fall=1
.meas tran rise_x2_schematic_1 trig v(a) val={vdd/2} fall=1 targ v(x2_schematic_1) val={vdd/2} rise=1
.meas tran fall_x2_bare_1 trig v(a) val={vdd/2} rise=1 targ v(x2_bare_1) val={vdd/2} fall=1
.meas tran rise_x2_bare_1 trig v(a) val={vdd/2} fall=1 targ v(x2_bare_1) val={vdd/2} rise=1
.meas tran fall_x2_extracted_2 trig v(a) val={vdd/2} rise=1 targ v(x2_extracted_2) val={vdd/2} fall=1
.meas tran rise_x2_extracted_2 trig v(a) val={vdd/2} fall=1 targ v(x2_extracted_2) val={vdd/2} rise=1
.meas tran fall_x2_schematic_2 trig v(a) val={vdd/2} rise=1 targ v(x2_schematic_2) val={vdd/2} fall=1
.meas tran rise_x2_schematic_2 trig v(a) val={vdd/2} fall=1 targ v(x2_schematic_2) val={vdd/2} rise=1
.meas tran fall_x2_bare_2 trig v(a) val={vdd/2} rise=1 targ v(x2_bare_2) val={vdd/2} fall=1
.meas tran rise_x2_bare_2 trig v(a) val={vdd/2} fall=1 targ v(x2_bare_2) val={vdd/2} rise=1
.meas tran fall_x8_extracted_1 trig v(a) val={vdd/2} rise=1 targ v(x8_extracted_1) val={vdd/2} fall=1
.meas tran rise_x8_extracted_1 trig v(a) val={vdd/2} fall=1 targ v(x8_extracted_1) val={vdd/2} rise=1
.meas tran fall_x8_schematic_1 trig v(a) val={vdd/2} rise=1 targ v(x8_schematic_1) val={vdd/2} fall=1
.meas tran rise_x8_schematic_1 trig v(a) val={vdd/2} fall=1 targ v(x8_schematic_1) val={vdd/2} rise=1
.meas tran fall_x8_bare_1 trig v(a) val={vdd/2} rise=1 targ v(x8_bare_1) val={vdd/2} fall=1
.meas tran rise_x8_bare_1 trig v(a) val={vdd/2} fall=1 targ v(x8_bare_1) val={vdd/2} rise=1
.meas tran fall_x8_extracted_2 trig v(a) val={vdd/2} rise=1 targ v(x8_extracted_2) val={vdd/2} fall=1
.meas tran rise_x8_extracted_2 trig v(a) val={vdd/2} fall=1 targ v(x8_extracted_2) val={vdd/2} rise=1
.meas tran fall_x8_schematic_2 trig v(a) val={vdd/2} rise=1 targ v(x8_schematic_2) val={vdd/2} fall=1
.meas tran rise_x8_schematic_2 trig v(a) val={vdd/2} fall=1 targ v(x8_schematic_2) val={vdd/2} rise=1
.meas tran fall_x8_bare_2 trig v(a) val={vdd/2} rise=1 targ v(x8_bare_2) val={vdd/2} fall=1
.meas tran rise_x8_bare_2 trig v(a) val={vdd/2} fall=1 targ v(x8_bare_2) val={vdd/2} rise=1

.control
run
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
