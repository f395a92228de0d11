# An envelope Rapp law missed the branch 1-dB point at the fast corners

The first model described each branch by the Rapp law in power, P_out = G P_in / (1 + (G P_in / P_sat)^p)^(1/p), with p set so that the curve passes through the measured 3-dB point. Its branch 1-dB point was 1.22 dB below the transistor's at ff_0c, so model_agreement failed there (the bench run at ss_85c and ff_0c on the work tree before commit d62456d, which never held that law). The transistor branch keeps gaining output slowly between its 3-dB point and the largest output of the run, and the Rapp envelope can only follow that by getting softer at the knee as well, which pulls its 1-dB point down.

The model now clips the tone within each cycle along a Rapp curve and keeps the fundamental, which approaches psat as slowly as the transistor does. Evaluated in a Python script on the figures of the same short runs, the envelope law still misses by 1.09 dB at ff_85c after the fix in the note on the model's reference gain, while the clipping law stays within 0.87 dB at all five corners (commit 3c29336).
