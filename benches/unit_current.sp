* Crold pass unit current at 1.3 V

* One unit on, the rest and the auxiliary unit off
VIN vin 0 {vdd}
VOUT vout 0 1.3
Von gon 0 0
Voff goff 0 {vdd}
Xarray vin vout goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff gon goff pass_array

* Auxiliary unit alone
VOUTA vouta 0 1.3
Xaux vin vouta goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff
+ goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff goff gon pass_array

.op
.control
run
let iu = i(vout) * 1000
let iaux = i(vouta) * 1000
echo "iu_ma = $&iu"
echo "iaux_ma = $&iaux"
.endc

.end
