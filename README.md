# shuquad

shuquad is a trimmed 50 kHz current-mode quadrature oscillator hard macro on SKY130 (sky130A, 1.8 V devices).
Its I and Q output currents excite the impedance-readout channel of capacitive and resistive sensor chips.
Two second-generation current conveyors and five grounded passives on a buffered mid-rail form the oscillator,
and trim arrays switched by transmission gates set its frequency and start margin.

The design is in progress; the table of results is filled from the sign-off runs.
