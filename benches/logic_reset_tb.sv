`timescale 1ps/1ps

module logic_reset_tb;

    localparam realtime CLOCK_PS = 40000.0;
    localparam realtime DIVIDER_HALF_PS = 10000.0;   // 50 MHz divider while ro_en is high

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        recal;
    logic [3:0]  row;
    logic [1:0]  window;
    logic [9:0]  target;
    logic        div_clk;
    logic        busy, done, ro_en, wl_en;
    logic [4:0]  code;
    logic [11:0] count_off, count_on;
    logic [1:0]  status;
    logic [15:0] sel;

    rrm_ctrl dut (.*);

    int  unknowns = 0;
    int  failures = 0;
    bit  clock_on = 1'b0;
    bit  ring_on = 1'b0;
    logic pin_level;

    always begin
        wait (clock_on);
        #(CLOCK_PS / 2) clk = ~clk;
    end

    always begin
        wait (ring_on && ro_en);
        #(DIVIDER_HALF_PS) if (ring_on && ro_en) div_clk = ~div_clk;
    end

    // UNKNOWN OUTPUT BITS
    task automatic checkpoint(input string name);
        int count;
        string names;
        count = 0;
        names = "";
        for (int index = 0; index < 51; index++) begin
            logic value;
            value = {busy, done, code, count_off, count_on, status, ro_en, wl_en, sel} >> index;
            if (value === 1'bx || value === 1'bz) count++;
        end
        if ($isunknown(busy))      names = {names, " busy"};
        if ($isunknown(done))      names = {names, " done"};
        if ($isunknown(code))      names = {names, " code"};
        if ($isunknown(count_off)) names = {names, " count_off"};
        if ($isunknown(count_on))  names = {names, " count_on"};
        if ($isunknown(status))    names = {names, " status"};
        if ($isunknown(ro_en))     names = {names, " ro_en"};
        if ($isunknown(wl_en))     names = {names, " wl_en"};
        if ($isunknown(sel))       names = {names, " sel"};
        unknowns += count;
        $display("checkpoint at=%s unknown=%0d%s", name, count, names);
    endtask

    task automatic expect_low(input logic value, input string name);
        if (value !== 1'b0) begin
            failures++;
            $display("fail %s", name);
        end
    endtask

    initial begin
        string inputs;

        if (!$value$plusargs("inputs=%s", inputs)) begin
            $display("error no inputs");
            $finish;
        end

        // every input, the clock included, is at its level from time 0
        rst_n = 1'b0;
        if (inputs == "zeros") begin
            {pin_level, start, recal, row, window, target, div_clk} = '0;
        end else if (inputs == "ones") begin
            {pin_level, start, recal, row, window, target, div_clk} = '1;
        end else if (inputs == "mixed") begin
            {pin_level, start, recal, row, window, target, div_clk} = {1'b0, 1'b0, 1'b1, 4'hA, 2'd1, 10'h2B5, 1'b1};
        end else begin
            $display("error inputs %s", inputs);
            $finish;
        end
        clk = pin_level;

        #1000;
        checkpoint("reset_before_clock");

        clock_on = 1'b1;
        repeat (4) @(negedge clk);
        checkpoint("reset_clocked");

        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        checkpoint("released");

        // RESET DURING A RUN
        // The ring runs from here, so the counter is live when the reset comes mid-window.
        ring_on = 1'b1;
        start = 1'b0;
        repeat (2) @(negedge clk);
        start = 1'b1;
        repeat (36) @(negedge clk);
        expect_low(!(busy && ro_en), "busy_and_ro_en_in_run");
        #7000 rst_n = 1'b0;
        #1;
        expect_low(ro_en, "ro_en_at_reset");
        expect_low(busy, "busy_at_reset");
        expect_low(wl_en, "wl_en_at_reset");
        checkpoint("reset_in_run");

        repeat (4) @(negedge clk);
        checkpoint("reset_in_run_clocked");

        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        checkpoint("released_after_run");

        $display("end unknowns=%0d failures=%0d", unknowns, failures);
        $finish;
    end

endmodule
