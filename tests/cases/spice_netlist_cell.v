// ----------------------------------------------------------------------------
// spice_netlist_cell.v  one kit cell behind a bus, for the SPICE writer
// ----------------------------------------------------------------------------

// The a21oi has its output first in the kit's SPICE and last in Liberty, and
// its three inputs come from one bus, so a swapped pin or bit order shows.
module spice_netlist_cell (
    input  wire [2:0] a,
    output wire       y
);

    sg13g2_a21oi_1 gate (.A1(a[0]), .A2(a[1]), .B1(a[2]), .Y(y));

endmodule
