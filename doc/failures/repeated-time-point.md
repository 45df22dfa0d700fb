# Agreement run refused for a repeated time point

Seen: in a CI run the agreement command failed at ff_hot with "swing.txt: time does not increase".
The swing deck, run relaxed for the agreement, had written two rows at 38.762375 us, whose times
were equal to the ten decimals that wrdata prints. The swing bench itself passed at that corner.

Cause: at a breakpoint ngspice took a step shorter than the printed resolution. The waveform reader
refused any time that did not increase, which caught garbled files but also this legitimate case.

Fix: `measure.read_waveforms` keeps the last of rows with a repeated time and still fails where time
runs backwards or where fewer than two distinct times remain, with unit tests of each case. Replayed
on that run's files, the agreement at ff_hot read 0.094% with no equation miss.
