// Behavioural stand-in for the kit's integrated clock gate, for Icarus only.
`timescale 1ps/1ps

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    // Transparent while CLK is low, so GATE can only change GCLK between pulses.
    logic enable;

    always_latch
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;

endmodule
