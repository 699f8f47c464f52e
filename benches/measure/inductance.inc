* Inductance of an impedance over a band
* Reads, in the current AC plot: induct_z, the impedance; induct_f1 and induct_f2, the band in Hz. Prints lout_uh,
* the least-squares fit of imag(Z) = 2*pi*f*L over the points in the band, or nan when the band holds none.
.control
let induct_w = 2 * pi * real(frequency)
let induct_in = (real(frequency) ge induct_f1) and (real(frequency) le induct_f2)
if vecmax(induct_in) gt 0.5
  let lout_uh = mean(induct_in * induct_w * imag(induct_z)) / mean(induct_in * induct_w * induct_w) * 1e6
  echo "lout_uh = $&lout_uh"
else
  echo "lout_uh = nan"
end
.endc
