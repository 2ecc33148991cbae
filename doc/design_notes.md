# Design notes

Each design failure met while building the macro, with its cause and fix.

## HOLD switch PMOS had no model
The first `osc` run stopped with "could not find a valid modelname" on the HOLD switches of the top. Their
pfet_01v8_lvt devices were drawn at L = 0.15 um, and the kit bins pfet_01v8_lvt only from L = 0.35 um. The
switches now use L = 0.35 um; they only settle the 20 pF tank nodes within the hold time, so the longer
channel costs nothing.
