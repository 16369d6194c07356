tracking_hold: rotator model holding a fixed phase
* ----------------------------------------------------------------------------
* tracking_hold.sp  loop holds a fixed reference phase for 1 us
* ----------------------------------------------------------------------------

* The reference leads the I clock by 100 degrees, a phase that falls
* between two codes of the model fitted at the typical corner.
.param offset_ppm = 0
.param ref_phase  = 100
.param stop       = 1.2u

.include tracking.spice
.end
