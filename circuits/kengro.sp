.subckt kengro anode iref stop arm cal_mode cal_start cal_stop clear code0 code1 code2 code3 code4 code5
+ q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 ovf strobe valid vdd vddh vss

xfrontend anode arm hit iquench idetect vdd vddh vss kengro_frontend
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iquench idetect vdd vss kengro_bias
xseq hit arm cal_mode cal_start cal_stop stop clear vseq run rst sample strobe valid vdd vss kengro_seq
xcore vbn vbp run rst sample q0 q1 q2 q3 q4 q5 q6 q7 tap0 vdd vss kengro_core
xcounter tap0 rst valid c0 c1 c2 c3 c4 c5 c6 c7 ovf vdd vss kengro_counter

* block to block wires
xwhit hit vss cparasitic c=8f $ front end sits by the pad, about 60 um away
xwquench iquench vss cparasitic c=8f
xwdetect idetect vss cparasitic c=8f
xwvbn vbn vss cparasitic c=6f
xwvbp vbp vss cparasitic c=6f
xwtap tap0 vss cparasitic c=3f

.ends
