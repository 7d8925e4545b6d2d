* Diode leakage from the supply currents

* The drawn protection diode pair at the input gate bias and the highest supply
.lib cornerDIO.lib dio_tt
.temp 125
.option gmin=1e-30
Vant ant 0 0.7
Vdd vdd 0 3.6
Xpair ant vdd 0 protection_diodes

* Take the dpantenna from vdd and the dantenna from the rest of the current into ant
.control
op
let second_i_dpantenna = -i(vdd)
let second_i_dantenna = -i(vant) - i(vdd)
echo "second_i_dantenna = $&second_i_dantenna"
echo "second_i_dpantenna = $&second_i_dpantenna"
.endc
.end
