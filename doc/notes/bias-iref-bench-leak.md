# DC trim deck took 3.6% of iref away from the target

The first DC trim runs (trimdc, --samples 0) ended with every tail about 4% low at tt. The deck copied the sparam deck's 1 Mohm from the iref pin to ground, and with the pin at 1.82 V that resistor took 1.8 uA of the 50 uA, so the target mirror's outputs carried 3.0 uA instead of 3.125 uA. We first took this for a mirror error and gave the target mirror 67 outputs and the threshold leg 0.7 of a unit. A scratch copy of the system deck with a stand-in for the controller's enable (tt, 0 and 85 C, commit f29deea), whose iref pin has 100 Mohm, then trimmed every tail 5.2 to 5.8% high.

The DC and sparam decks now have 100 Mohm on iref, as the system deck has, and the target mirror and the threshold leg are back at 65 outputs and half a unit (commit d5f09db). The DC trim runs give the same codes and the same residuals as before at all five corners, because the two changes cancelled.
