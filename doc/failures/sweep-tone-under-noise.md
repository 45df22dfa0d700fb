# Level sweep read an overload at -100 dBFS

The level sweep rerun with the comparator offset at 2.93 mV (`make sweep`) summed up "the loop
overloads from -100 dBFS". At -100 dBFS the 1 kHz tone lay under the noise floor, so the spectrum
refused the tone (the largest bin in the band was at 18.8 kHz), and `sweep_point` took every
ValueError, this one too, for a negative gain polynomial, that is for states that ran away. With
2.44 mV the earlier sweep had still found the tone at -100 dBFS (SNDR -10 dB), so it never showed.

Fix: `sweep_point` tells the two apart (a spectrum error is "no tone above the noise", any other
ValueError "the states ran away"), only the second counts as overload in the summary, and a test runs
a point at -200 dBFS. The rerun reads no overload up to 0 dBFS, as before.
