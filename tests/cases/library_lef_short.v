// The netlist of library_lef_cells.v without ts33_fill_8, for tests/library_lef.test
module library_lef_cells (a, iso, y_1, y_2, x_se, x_cc, x_iso);
    input a;
    input iso;
    output y_1;
    output y_2;
    output x_se;
    output x_cc;
    output x_iso;

    ts33_inv_1 inv_1 (.A(a), .Y(y_1));
    ts33_inv_2 inv_2 (.A(a), .Y(y_2));
    ts33_lsup_se_1 lsup_se_1 (.A(a), .X(x_se));
    ts33_lsup_cc_1 lsup_cc_1 (.A(a), .X(x_cc));
    ts33_isolo_1 isolo_1 (.A(a), .ISO(iso), .X(x_iso));
    ts33_tap tap ();
    ts33_fill_1 fill_1 ();
    ts33_fill_2 fill_2 ();
    ts33_fill_4 fill_4 ();
endmodule
