* ss_cold
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 27
.param vdd=0.7
.param rspread=0.85
.param cspread=0.85
