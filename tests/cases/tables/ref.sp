ref: a buffer alone
xbuf in out unit_buffer
.end
