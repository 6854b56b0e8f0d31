*ng_script
* Fundamental amplitude of tone_signal at tone_freq over a window that holds
* whole periods, by correlation with a sine and a cosine. Sets tone_amplitude.
let tone_in_phase = tone_signal*sin(2*pi*tone_freq*time)
let tone_quadrature = tone_signal*cos(2*pi*tone_freq*time)
meas tran tone_sum_i integ tone_in_phase from=$&window_start to=$&window_stop
meas tran tone_sum_q integ tone_quadrature from=$&window_start to=$&window_stop
let tone_amplitude = 2*sqrt(tone_sum_i^2 + tone_sum_q^2)/(window_stop - window_start)
