# The model's first fits missed the bandwidth row

The first model bench fitted each limiting stage and the buffer as a plain second-order section. At tt the model's bandwidth came out at 4.24 GHz against the transistors' 4.75 GHz, 10.7% low, with each stage's fit off by up to 14% in magnitude. The stages are flat with a little peaking up to about 4 GHz and then fall at only 20 dB a decade, with their phase settling near -72 degrees, because the gate-drain and neutralization capacitors feed the input forward to the output. A second-order section with no zero cannot be flat that long and then fall that slowly. An extra real pole did not help, because the fit pushed it out of band. A zero in each stage, (1 + s/wz) over the second-order load, brought the stage fits within 5% and the model within 6% at every corner (model bench, scratch runs at the five corners).

The first noise fit put two white sources on the output noise density directly. Below 100 MHz, flicker noise and the coupling high-pass raise the density tenfold, and the fit traded mid-band accuracy for them, so the model's input noise was 5% high at tt and 11% low at ss_cold. Fitting above 100 MHz still left the level off by the model's gain error, up to 1 dB at ff_hot, because the input-referred figure divides by the model's own transimpedance. The fit now works on the input-referred density, weights each point by its share of the total, and then scales both sources so that the model's noise over its own 100 MHz transimpedance equals the transistors'. The two figures now agree within 0.1% at every corner.

The large-signal fit first demanded that the dc sweep drive a stage to twice its output amplitude, which LA1 at ss_hot_lowr, with its lower gain, did not reach within 0.6 mA of imbalance. The sweep now reaches 1 mA (0.5 V at the LA1 input), and the fit asks only that the slope at both ends of the sweep be under half the small-signal gain, which is what limiting means for the fit.
