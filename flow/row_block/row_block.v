// Inverter chain and tie cell of the row library, for place and route.
module row_block (
    input  a,
    output y,
    output tie_hi,
    output tie_lo_n
);
    wire [5:1] chain;
    wire       tie_lo;

    inv_x1 u_inv0 (.A(a),        .Y(chain[1]));
    inv_x1 u_inv1 (.A(chain[1]), .Y(chain[2]));
    inv_x1 u_inv2 (.A(chain[2]), .Y(chain[3]));
    inv_x1 u_inv3 (.A(chain[3]), .Y(chain[4]));
    inv_x1 u_inv4 (.A(chain[4]), .Y(chain[5]));
    inv_x1 u_inv5 (.A(chain[5]), .Y(y));

    tie    u_tie  (.HI(tie_hi), .LO(tie_lo));
    inv_x1 u_inv6 (.A(tie_lo),   .Y(tie_lo_n));

    // Taps and fill come from the tapcell and filler steps: the floorplan step removes a pinless instance as dead logic
endmodule
