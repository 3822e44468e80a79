// ----------------------------------------------------------------------
// filter_path.v         register to register through a filter
// ----------------------------------------------------------------------

module filter_path (
    input  clk,
    input  d,
    output q
);

    reg  launch;
    reg  capture;
    wire filtered;

    always @(posedge clk)
        launch <= d;

    tumble_tfilt_d1 filter (
        .A (launch),
        .X (filtered)
    );

    always @(posedge clk)
        capture <= filtered;

    assign q = capture;

endmodule
