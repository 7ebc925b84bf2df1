* The cells of bench steps
* tauquad_mixers, extracted by the project
.subckt tauquad_mixers a b
.ends
