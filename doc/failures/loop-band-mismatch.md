# Loop bench: the model locked in one band and the runs were made in the other

## Seen
In a run of the loop bench at tt with a reference inside the range (extracted core),
`bacrys_model equilibrium` ended in band 0 with V_Ctrl at 0.274 V and code 10. The bench had
made its lock point, phase response, sampler run, settling run and three transistor runs in
band 1, with band 0's V_Ctrl and pump polarity 0, about 80 MHz below 32 f_ref in band 1. The
equilibrium itself had been computed with band 1's phase response and sampler instant.

## Cause
The bench picked its band from the fits alone, as the band whose parabola reaches 32 f_ref
nearest mid-rail. The logic picks its band by counting in band 0 with V_Ctrl parked, and TRIM
switches band when the counted one does not phase-lock within its window. The two rules agree
at 192 and 200 MHz at every corner and disagree inside the range. Nothing compared the model's
band with the bench's.

## Fix
The bench asks the model's logic for its band (`bacrys_model band`, from reset to the point where
injection is enabled) once the band's runs are made and written into the parameter file. Where
the logic takes the other band, the bench makes the lock point, the phase response, the pump
and the divider phase again in that band and asks once more, and it stops with both bands named
where they still differ. The model's lock, its equilibrium and its 50 us in LOCKED must end in
the same band, or the bench stops. The pump polarity follows the band's slope. Every run of a
point now logs its band and the reason. `make loop-sweep` (doc/loop_sweep.md) ran the bench at
five references over the range at tt on commit 6768d64. At 196 MHz the first guess took band 1,
the model's logic took band 0, and the bench made the band's runs again in band 0, after which
both agreed; at the other four points the first guess was the logic's band.
