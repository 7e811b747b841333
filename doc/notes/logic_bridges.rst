Logic bridges in the benches
============================

The logic runs in ngspice as d_cosim (Icarus) behind adc_bridge and dac_bridge models. With the
adc_bridge's in_low and in_high set apart (0.5 V and 1.0 V), a first trial deck finished
calibration in half the expected time. Every clock edge passed through the unknown state, and
Verilog counts both 0 to X and X to 1 as a rising edge, so each cycle counted twice. The bridges
now have one threshold at VDD/2 (in_low = in_high), and the same deck gave 3.15 us from EN to the
end of calibration, as designed.
