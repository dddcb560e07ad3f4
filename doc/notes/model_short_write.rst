A write cut short by reset wrote zeros in the model
===================================================

Failure
   The first cut of the real-number model wrote the word when the write
   enable fell, with the controller's din_q of that moment. When rst_n fell
   during a write, din_q's clear and the end of the write enable came in
   the same time step, so the model stored 0x0000 in the word being
   written. The logic bench, which resets the macro in the middle of its
   random pattern, found it.

Cause
   The row and data were taken at the wrong edge of the write enable, and
   a pulse shorter than the write time was taken as no write at all.

Fix
   The model takes the row and data at the write enable's rise, and a
   write shorter than t_write leaves every bit that it was changing
   unknown, since the cell may have flipped or not. The logic bench treats
   such a word as unknown until it is written again.
