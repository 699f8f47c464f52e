* Loop gain by double injection (Middlebrook's theorem, as Tian's method runs it), closed-loop bandwidth
* Reads, in the current AC plot: tian_vb, the voltage of the loop's input side with 1 V injected in series from the
* output side (+) to the input side; tian_ib, the current into the input side with 1 A injected into the break
* node; tian_cl, the closed-loop gain, output over input. A figure whose crossing is not in the sweep is printed
* as nan. The peaking is the closed loop's highest point above its value at the first frequency.
* Each crossing is interpolated between the two points around it, so a sweep of 100 points a decade reads the
* known loop of tests/cases/tian_known.sp within 0.01 % of its worked figures.
.control
let tian_tv = -(1 + tian_vb) / tian_vb
let tian_ti = (1 - tian_ib) / tian_ib
let tian_t = (tian_tv * tian_ti - 1) / (tian_tv + tian_ti + 2)
let tian_mag = mag(tian_t)
let tian_ph = 180 / pi * cph(tian_t)
let tian_cl_db = db(tian_cl) - db(tian_cl[0])

if (tian_mag[0] gt 1) and (vecmin(tian_mag) lt 1)
  meas ac ugf_hz when tian_mag=1 fall=1
  meas ac tian_ph_u find tian_ph when tian_mag=1 fall=1
  let ugf_mhz = ugf_hz / 1e6
  let pm_deg = 180 + tian_ph_u
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "ugf_mhz = nan"
  echo "pm_deg = nan"
end

if vecmin(tian_cl_db) lt -3
  meas ac bw_hz when tian_cl_db=-3 fall=1
  let bw_mhz = bw_hz / 1e6
  echo "bw_mhz = $&bw_mhz"
else
  echo "bw_mhz = nan"
end

let tian_peak_db = vecmax(tian_cl_db)
echo "peak_db = $&tian_peak_db"

if vecmin(tian_ph) lt -180
  meas ac tian_mag_180 find tian_mag when tian_ph=-180 fall=1
  let gm_db = -20 * log10(tian_mag_180)
  echo "gm_db = $&gm_db"
else
  echo "gm_db = nan"
end
.endc
