* 100 ohm in series with each pin, 6.02 dB between 50 ohm ports
.subckt attenuator inp inn outp outn
rp inp outp 100
rn inn outn 100
.ends attenuator
