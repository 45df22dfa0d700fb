# Model noise read through the integrating capacitor

Seen: OTA1's in-band noise taken from `.noise` of the closed integrating phase, referred to the input
by 1 + Cs1/Ci1, read 42 uV at tt over 20 Hz to 20 kHz, against 8.1 uV from the stability bench. Its
density fell as 1/f: 9.2 uV/rtHz at 20 Hz and 0.22 uV/rtHz at 1 kHz, against 0.68 and 0.096 uV/rtHz
from the stability bench's copy (figures from the noise deck of a model run at tt).

Cause: in the closed loop the virtual ground has no path at audio frequencies but Ci1, so the input
pair's gate-current noise is read through 1/(2*pi*f*Ci1). The sampled integrator takes that current
over one period into Cs1, through T/Cs1, which is orders of magnitude smaller in the band.

Fix: the noise deck (`model/noise.sp`) reads each OTA's own input noise below fs/2 from a copy whose
feedback nodes are held by 1 uF, as the stability bench does, and takes only the images above fs/2
from the closed loop's output noise, which the loop limits in bandwidth.
