wrdata probe for the waveform reader
vin in 0 pulse(0 1.2 1n 30p 30p 3n 10n)
rload in out 1k
cload out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 6n
wrdata waves.txt v(in) out
.endc
.end
