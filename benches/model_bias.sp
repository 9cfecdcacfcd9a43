bias state at the five cell points
.include include.sp
.csparam wire_used={wire}
vsupply vdd 0 {vdd}
xmid mref vdd 0 midrail
vc1 c1 0 {v1}
vc2 c2 0 {v2}
vc3 c3 0 {v3}
vc4 c4 0 {v4}
vc5 c5 0 {v5}
x1 c1 vbp1 vbn1 pump_p1 pump_n1 vdd 0 bias
x2 c2 vbp2 vbn2 pump_p2 pump_n2 vdd 0 bias
x3 c3 vbp3 vbn3 pump_p3 pump_n3 vdd 0 bias
x4 c4 vbp4 vbn4 pump_p4 pump_n4 vdd 0 bias
x5 c5 vbp5 vbn5 pump_p5 pump_n5 vdd 0 bias
.control
op
print all
echo "wire_used = $&wire_used"
echo DONE
.endc
.end
