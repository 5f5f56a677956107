Design notes
============

Each note is a design failure met while building the column, with its cause and the fix now in the
design. Departures from the plan are listed first.

Departures from the plan
------------------------

7C leaves the feedback when phi_az falls
   The plan shorted 7C onto the summing node at phi_g for gain 8. The phi_s injection into Cin, which
   comes after phi_r opens, was then held 7/8 on 7C and discarded at gain 8 only, so the two gains
   carried different offsets that depend on the reset level. The CDS amplifier now connects the output
   plate of 7C to out_cds only while phi_az OR (phi_g AND NOT g8) is true, and shorts it onto the summing
   node otherwise. phi_az falls at 2.5 us, between phi_r (2.4 us) and phi_s (2.6 us), so every injection
   after the reset refers to the input as q/(8C) at both gains. The CDS amplifier has phi_az as an extra
   port for this.

S/H gain near 0.87 and a 28 mV pedestal
   With a S/H gain of 0.97 and a 15 mV pedestal, out_ref - out ran from -5 to 635 mV against the ADC's
   0 to 600 mV. A fixed capacitor at the follower gate sets the gain near 0.87 and vped is raised to give
   about 28 mV of pedestal. The readout bench checks each row against pedestal + 0.87 G step with the
   30 mV tolerance, in place of 15 mV + G step.

Bias currents
   Every block takes a 5 uA reference current that the bias block sources into a diode-connected nfet of
   the block's own, and scales it there.

Failures and fixes
------------------
