*ng_script
* Input amplitude where gain first falls 1 dB under gain[0], by linear
* interpolation in dB between the two amplitudes that bracket it. Takes
* amplitude and gain (rising amplitudes) and sets compression_input only
* where a step brackets the point, so a later use fails otherwise.
let compression_db = 20*log10(gain/gain[0])
let compression_found = 0
let compression_step = 1
while compression_step < length(amplitude)
  if compression_found = 0
    if compression_db[compression_step] < -1
      let compression_low = compression_step - 1
      let compression_slope = (amplitude[compression_step] - amplitude[compression_low])/(compression_db[compression_step] - compression_db[compression_low])
      let compression_input = amplitude[compression_low] + compression_slope*(-1 - compression_db[compression_low])
      let compression_found = 1
    end
  end
  let compression_step = compression_step + 1
end
if compression_found = 0
  echo no 1 dB compression within the amplitudes given
end
