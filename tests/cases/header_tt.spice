* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rspread=1.0
.param cspread=1.0
