tracking_offset: rotator model following a 100 ppm frequency offset
* ----------------------------------------------------------------------------
* tracking_offset.sp  loop follows a 100 ppm offset for 4 us
* ----------------------------------------------------------------------------

.param offset_ppm = 100
.param ref_phase  = 0
.param stop       = 4.2u

.include tracking.spice
.end
