OTA output swing
* The switched-capacitor CMFB has no DC path, so each OTA gets a high-gain
* behavioural servo on cmc that holds its output common mode at vcm.

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.6
iref vdd ibias 10u
xbias ibias vtail vcn vcp vbp vcmi vdd 0 bias

* differential input about vcmi
vdiff diff 0 0
ep inp vcmi diff 0 0.5
en inn vcmi diff 0 -0.5

* amplifiers under test
vsf vddf 0 {vdd}
vsm vddm 0 {vdd}
vsb vddb 0 {vdd}
xfront inp inn fop fon fcmc vtail vcn vcp vddf 0 ota_front
xmiddle inp inn mop mon mcmc vtail vcn vcp vddm 0 ota_middle
xback inp inn bop bon bcmc vtail vcn vcp vddb 0 ota_back
efcm fcmc 0 vol='v(vbp) + 20*((v(fop)+v(fon))/2 - v(vcm))'
emcm mcmc 0 vol='v(vbp) + 20*((v(mop)+v(mon))/2 - v(vcm))'
ebcm bcmc 0 vol='v(vbp) + 20*((v(bop)+v(bon))/2 - v(vcm))'

.control
set num_threads=1
option gmin=1e-15

* report the balanced currents
op
let i_front_ua = -i(vsf)*1e6
let i_middle_ua = -i(vsm)*1e6
let i_back_ua = -i(vsb)*1e6
let i_bias_ua = -i(vdd)*1e6
echo "ota_front_current_ua = $&i_front_ua"
echo "ota_middle_current_ua = $&i_middle_ua"
echo "ota_back_current_ua = $&i_back_ua"
echo "bias_current_ua = $&i_bias_ua"

* sweep the input across the whole output range
dc vdiff -6m 6m 0.02m

* write the sweep for swing_post.py
set wr_singlescale
set wr_vecnames
wrdata swing.dat v(fop) v(fon) v(mop) v(mon) v(bop) v(bon)
.endc
.end
