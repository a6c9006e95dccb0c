* second plan review, case 3: charging current at the two design points and the binding point, ss 0 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.param vin = 0.6
.param vo = 1.0
.param ratio = 2
.param fclk = 150k
.include stage_body.sp
.options method=gear
.control
let window = 10 / 150k
tran 20n 300u uic
meas tran icharge avg i(VOUT) from=233.33u to=300u
echo "ratio 2, VIN 0.60 V into 1.0 V: charging current = $&icharge A"
alterparam vin = 0.35
alterparam vo = 1.2
alterparam ratio = 4
reset
tran 20n 300u uic
meas tran icharge avg i(VOUT) from=233.33u to=300u
echo "ratio 4, VIN 0.35 V into 1.2 V: charging current = $&icharge A"
alterparam vin = 0.45
alterparam vo = 1.2
alterparam ratio = 3
reset
tran 20n 300u uic
meas tran icharge avg i(VOUT) from=233.33u to=300u
echo "ratio 3, VIN 0.45 V into 1.2 V: charging current = $&icharge A"
.endc
.end
