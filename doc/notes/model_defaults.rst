The model's built-in parameters were an old typical set
=======================================================

Failure
   Run with no plusargs, the real-number model read in 2.25 ns, 19.7%
   over the typical transistor access of 1.88 ns (signoff sim of the
   model bench at tt, 2026-12-25 11:56, extracted core, the rest
   schematic). The model's comment called the set the typical corner's.

Cause
   The built-in t_sense0 and t_sense1 (0.981 and 1.006 ns) came from the
   model bench at tt of 2026-12-24 02:23, before the output latch's PMOS
   were shortened, which brought them to 0.53 and 0.68 ns. The model bench
   passes every parameter as a plusarg, so no run used the built-in set.

Fix
   The built-in set is the tt column of the datasheet's model parameters,
   from the same run as that section. The model bench also runs the model
   with no plusargs, and the project's row model_default_access holds that
   access to 10% of the typical transistor access: 2.25% (signoff sim of
   the model bench at tt, 2026-12-25 12:00, and the clean-clone CI run of
   2026-12-25 12:07).
