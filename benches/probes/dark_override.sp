* second plan review, case 1: main pump at ratio 4 with VIN 0 V and the rail at 0.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vin = 0
.param vo = 0.8
.param ratio = 4
.param fclk = 150k
.include stage_body.sp
.options method=gear
.control
tran 20n 300u uic
meas tran icharge avg i(VOUT) from=233.33u to=300u
meas tran iin avg i(VIN) from=233.33u to=300u
echo "rail charging current (negative drains the rail) = $&icharge A"
.endc
.end
