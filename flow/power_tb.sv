`timescale 1ps/1ps

module power_tb;

    localparam realtime CLOCK_PS = 40000.0;
    localparam realtime OFF_HALF_PS = 10000.0;   // div_clk at 50 MHz, the calibrated deasserted ring
    // div_clk at f_on / 2 of the typical corner, 192.4 MHz / 2 from the trim bench. It is a
    // constant of this bench and must follow the trim bench's f_on at tt when that moves.
    localparam realtime ON_HALF_PS = 5198.0;
    localparam int      IDLE_CYCLES = 250;       // length of each idle record, 10 us
    localparam int      RUN_LIMIT = 600;         // cycles, above a default run

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        recal = 1'b1;
    logic [3:0]  row = 4'd5;
    logic [1:0]  window = 2'd2;
    logic [9:0]  target = 10'd128;
    logic        div_clk = 1'b0;
    logic        busy, done, ro_en, wl_en;
    logic [4:0]  code;
    logic [11:0] count_off, count_on;
    logic [1:0]  status;
    logic [15:0] sel;

    rrm_ctrl dut (.*);

    // CLOCK AND RING
    bit clock_on = 1'b1;

    always begin
        #(CLOCK_PS / 2);
        if (clock_on) clk = ~clk;
    end

    always begin
        wait (ro_en);
        #(wl_en ? ON_HALF_PS : OFF_HALF_PS);
        if (ro_en) div_clk = ~div_clk;
        else       div_clk = 1'b0;
    end

    // ONE RUN
    task automatic run(input logic [1:0] run_window, output bit finished);
        int cycles;
        window = run_window;
        @(posedge clk);
        #(CLOCK_PS / 10);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < RUN_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        finished = done && !busy;
    endtask

    initial begin
        string phase, path;
        bit finished;
        int toggles;
        realtime opened;

        if (!$value$plusargs("phase=%s", phase) || !$value$plusargs("vcd=%s", path)) begin
            $display("error phase and vcd must be given");
            $finish;
        end
        $dumpfile(path);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // ASSERTED WINDOW OF A DEFAULT RUN
        if (phase == "active") begin
            window = 2'd2;
            fork
                run(2'd2, finished);
                begin
                    @(posedge wl_en);
                    opened = $realtime;
                    $dumpvars(0, dut);
                    toggles = 0;
                    while (wl_en) @(div_clk or wl_en) if (wl_en) toggles++;
                    $display("record phase=active cycles=%0d div_clk_toggles=%0d",
                             $rtoi(($realtime - opened) / CLOCK_PS + 0.5), toggles);
                    $dumpflush;
                    $finish;
                end
            join
            $display("error no asserted window, done=%0d busy=%0d", done, busy);
            $finish;
        end

        // IDLE AFTER A RUN, CLK RUNNING OR STOPPED
        if (phase != "idle_clk" && phase != "idle_stopped") begin
            $display("error phase %s", phase);
            $finish;
        end
        run(2'd0, finished);
        repeat (20) @(negedge clk);
        if (phase == "idle_stopped") clock_on = 1'b0;
        opened = $realtime;
        $dumpvars(0, dut);
        #(IDLE_CYCLES * CLOCK_PS);
        $display("record phase=%s cycles=%0d finished=%0d done=%0d busy=%0d ro_en=%0d", phase,
                 $rtoi(($realtime - opened) / CLOCK_PS + 0.5), finished, done, busy, ro_en);
        $dumpflush;
        $finish;
    end

endmodule
