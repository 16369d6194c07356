* core.spice  a core that holds the drawn array one level down
.subckt core a b
xbuf a m unit_buffer
xarr m
+ b unit_array
.ends core
