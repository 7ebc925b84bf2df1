* The cells of bench cmfb
* tauquad_mixers
.subckt tauquad_mixers a b
.ends
