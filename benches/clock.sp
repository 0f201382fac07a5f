clock generator with its phase loads

* supply and 20 MHz clock through 50 ohm
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clks clk 50

xdut clk p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s2 vdd 0 clock_generator

* loads, about 30 enables and switch gates on each phase line
xl1 p1 0 cap_cmim w=20u l=20u
xl2 p1b 0 cap_cmim w=20u l=20u
xl3 p2 0 cap_cmim w=20u l=20u
xl4 p2b 0 cap_cmim w=20u l=20u
xl5 p1e 0 cap_cmim w=20u l=20u
xl6 p1eb 0 cap_cmim w=20u l=20u
xl7 p2e 0 cap_cmim w=20u l=20u
xl8 p2eb 0 cap_cmim w=20u l=20u
xl9 s1 0 cap_cmim w=12.9u l=12.9u
xl10 s2 0 cap_cmim w=8.16u l=8.16u

.option method=gear
.control
save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) v(s1) v(s2) i(vdd) v(vdd)
tran 10p 125n
let half = v(vdd)[0] / 2
let lo = v(vdd)[0] * 0.1
let hi = v(vdd)[0] * 0.9

* second and third periods, after start-up
meas tran p1up when v(p1)=$&half rise=2
meas tran p1dn when v(p1)=$&half fall=2
meas tran p2up when v(p2)=$&half rise=2
meas tran p2dn when v(p2)=$&half fall=3
meas tran p1up2 when v(p1)=$&half rise=3
meas tran p1eup when v(p1e)=$&half rise=2
meas tran p1edn when v(p1e)=$&half fall=2
meas tran p2edn when v(p2e)=$&half fall=3
meas tran s1up when v(s1)=$&half rise=2
meas tran s1dn when v(s1)=$&half fall=2
meas tran p1rise trig v(p1) val=$&lo rise=2 targ v(p1) val=$&hi rise=2
meas tran p1fall trig v(p1) val=$&hi fall=2 targ v(p1) val=$&lo fall=2
meas tran p1erise trig v(p1e) val=$&lo rise=2 targ v(p1e) val=$&hi rise=2
meas tran p1ebfall trig v(p1eb) val=$&hi fall=2 targ v(p1eb) val=$&lo fall=2
meas tran s1rise trig v(s1) val=$&lo rise=2 targ v(s1) val=$&hi rise=2
meas tran ivdd avg i(vdd) from=60n to=110n

let p1_high_ns = (p1dn - p1up) * 1e9
let p2_high_ns = (p2dn - p2up) * 1e9
let gap_a = (p2up - p1dn) * 1e9
let gap_b = (p1up2 - p2dn) * 1e9
let gap_min_ns = gap_a
let gap_max_ns = gap_b
if gap_b < gap_a
  let gap_min_ns = gap_b
  let gap_max_ns = gap_a
end
let lead_a = (p1dn - p1edn) * 1e9
let lead_b = (p2dn - p2edn) * 1e9
let lead_min_ns = lead_a
let lead_max_ns = lead_b
if lead_b < lead_a
  let lead_min_ns = lead_b
  let lead_max_ns = lead_a
end
let width_min_ns = p1_high_ns
if p2_high_ns < p1_high_ns
  let width_min_ns = p2_high_ns
end
let rise_skew_ns = (p1eup - p1up) * 1e9
let s1_after_p1e_ns = (s1up - p1edn) * 1e9
let edge_p1_ps = p1rise * 1e12
let edge_p1f_ps = p1fall * 1e12
let edge_p1e_ps = p1erise * 1e12
let edge_p1ebf_ps = p1ebfall * 1e12
let edge_s1_ps = s1rise * 1e12
let power_mw = -ivdd * v(vdd)[0] * 1e3
print lead_min_ns lead_max_ns gap_min_ns gap_max_ns width_min_ns p1_high_ns p2_high_ns power_mw
print rise_skew_ns s1_after_p1e_ns edge_p1_ps edge_p1f_ps edge_p1e_ps edge_p1ebf_ps edge_s1_ps
.endc
