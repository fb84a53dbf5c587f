.subckt lomtide RFIN RFOUT VDD VSS IREF LOGAIN
* 6.00 dB T pad in 50 ohm, k = 10^(6/20): series 50 (k-1)/(k+1), shunt 100 k/(k^2-1)
Rseries1 RFIN mid 16.6139
Rshunt mid VSS 66.9310
Rseries2 mid RFOUT 16.6139

* Bias pins get a noiseless DC path so that the operating point exists
Rvdd VDD VSS 10k noisy=0
Riref IREF VSS 1k noisy=0
Rlogain LOGAIN VSS 10k noisy=0
.ends
