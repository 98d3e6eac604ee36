* The lane's clock convention, one value for every bench: clk is high for the track phase and low to convert,
* its falling edge the sampling instant. track_share is the high part of the period: 20 % (2.0 ns at 100 MS/s)
* leaves 8.0 ns to convert, the share that the slow corner's conversion needs, while the sampler's SFDR holds
* with margin (sample bench at 20 %: 87.6 dBc at ss_cold, 69.0 dBc at ff_hot, against 46).
.param track_share=0.2
