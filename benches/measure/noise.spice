setplot $noise_plot
strcmp plot_differs $curplot $noise_plot
if $plot_differs <> 0
  echo "the plot $noise_plot is missing, so no noise figure is given"
else

  * FULL SCALE
  * A sine of amplitude 0.81 Ib Rf, Rf being kgain times the string.
  let fs_rms = 0.81 * $kgain * $r_ohm * $ib_read / sqrt(2)

  * INTEGRATED OUTPUT NOISE
  * Trapezoids on the power spectral density over the whole analysis band.
  let points = length(frequency)
  let f = real(frequency)
  let psd = onoise_spectrum^2
  let width = f[1,points-1] - f[0,points-2]
  let height = (psd[1,points-1] + psd[0,points-2]) / 2
  let noise_rms = sqrt(mean(width * height) * (points - 1))
  let noise_uv = 1e6 * noise_rms
  let dr_db = db(fs_rms / noise_rms)
  echo "noise_uv = $&noise_uv"
  echo "dr_db = $&dr_db"
end
