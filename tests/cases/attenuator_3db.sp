matched 3 dB resistive attenuator at 85 C
* A half-power T pad between 50 ohm ports. Its noise figure, with the source at 290 K
* and the pad at 358.15 K, is 1 + (2 - 1) * 358.15 / 290, or 3.49 dB.
.temp 85
vsrc src 0 dc 0 ac 1
rsource src in 50 noisy=0
rseries1 in mid 8.578644
rshunt mid 0 141.4214
rseries2 mid out 8.578644
rload out 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 3 2.4e9 2.5e9
setplot noise1
wrdata attenuator_noise.txt inoise_spectrum
.endc
.end
