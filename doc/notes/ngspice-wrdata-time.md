# ngspice: equal times in wrdata output

With the default seven digits, wrdata printed runs of equal times around 1.5 us of a start-up
run, because the simulator took steps below 0.1 ps at sharp edges. The post scripts refused the
file (time did not rise). The decks now print twelve digits, and the reader keeps the last of
equal times and refuses only a time that falls.
