`timescale 1ps/1fs

module logic_tb;

    localparam realtime CLOCK_PS = 40000.0;
    localparam int      RUN_LIMIT = 1000;   // cycles, above the 7-window run at window 3

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        recal = 1'b0;
    logic [3:0]  row = 4'd0;
    logic [1:0]  window = 2'd0;
    logic [9:0]  target = 10'd0;
    logic        div_clk = 1'b0;
    logic        busy, done, ro_en, wl_en;
    logic [4:0]  code;
    logic [11:0] count_off, count_on;
    logic [1:0]  status;
    logic [15:0] sel;

    rrm_ctrl dut (.*);

    // The clock keeps its grid while stopped, so a restart begins with a rising edge.
    bit clock_on = 1'b1;

    always begin
        #(CLOCK_PS / 2);
        if (clock_on) clk = ~clk;
    end

    // CASE TABLE
    // half_fs holds the divider's half-period in fs, indexed by {wl_en, code}
    int  half_fs [0:63];
    bit  held = 1'b0;
    real phase_fs = 0.0;
    int  case_index = -1;

    // BEHAVIOURAL RING AND DIVIDER
    initial forever begin
        div_clk = 1'b0;
        wait (ro_en);
        if (held) begin
            wait (!ro_en);
        end else begin
            #(phase_fs * 1.0e-3);
            while (ro_en)
                #(half_fs[{wl_en, code}] * 1.0e-3) div_clk = ~div_clk;
        end
    end

    // WINDOWS AS THE LOGIC READS THEM
    realtime gate_open;
    realtime gate_close;
    int      gate_code;
    bit      gate_wl;

    always @(posedge dut.gate) begin
        gate_open = $realtime;
        gate_code = code;
        gate_wl   = wl_en;
    end

    always @(negedge dut.gate) gate_close = $realtime;

    always @(posedge clk)
        if (case_index >= 0 && dut.state == dut.READ && dut.timer == 6'd0)
            $display("window case=%0d code=%0d wl=%0d cycles=%0d count=%0d", case_index, gate_code,
                     gate_wl, $rtoi((gate_close - gate_open) / CLOCK_PS + 0.5), dut.window_count);

    // HANDSHAKE EVENTS
    int      busy_rises, busy_falls, done_rises, done_falls, ro_en_rises, ro_en_falls;
    realtime busy_rise_at, busy_fall_at, done_rise_at, done_fall_at, ro_en_rise_at, ro_en_fall_at;

    always @(posedge busy)  begin busy_rises++;  busy_rise_at  = $realtime; end
    always @(negedge busy)  begin busy_falls++;  busy_fall_at  = $realtime; end
    always @(posedge done)  begin done_rises++;  done_rise_at  = $realtime; end
    always @(negedge done)  begin done_falls++;  done_fall_at  = $realtime; end
    always @(posedge ro_en) begin ro_en_rises++; ro_en_rise_at = $realtime; end
    always @(negedge ro_en) begin ro_en_falls++; ro_en_fall_at = $realtime; end

    // GATED CLOCK WHILE IDLE
    int idle_clocks;
    bit idle_counting = 1'b0;

    always @(posedge dut.run_clk) if (idle_counting) idle_clocks++;

    // HOST WRITES WHILE IDLE
    task automatic host_write(input int host_row);
        row = host_row;
        #(CLOCK_PS / 4);
        $display("host case=%0d row=%0d sel=%0d clock=%0d", case_index, host_row, sel, clock_on);
    endtask

    function automatic longint at_ps(input realtime value);
        at_ps = $rtoi(value + 0.5);
    endfunction

    // ONE RUN
    task automatic run_case(input int file);
        int fields, run_recal, run_window, run_target, run_row, run_held, start_ps;
        int restart_early, restart_late, phase, cycles, idle, stop_ps, host_first, host_second;
        bit done_before;
        realtime start_at;
        logic [15:0] sel_busy;
        logic [35:0] held_outputs;

        fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d", run_recal, run_window, run_target,
                         run_row, run_held, start_ps, restart_early, restart_late, phase, idle, stop_ps,
                         host_first, host_second);
        for (int index = 0; index < 64; index++)
            fields += $fscanf(file, "%d", half_fs[index]);
        if (fields != 77) begin
            $display("error case=%0d table", case_index + 1);
            $finish;
        end

        @(negedge clk);
        case_index++;
        recal    = run_recal;
        window   = run_window;
        target   = run_target;
        held     = run_held;
        phase_fs = phase;
        idle_clocks   = 0;
        idle_counting = 1'b1;

        // IDLE BEFORE THE START
        if (stop_ps == 0 && host_first >= 0) begin
            host_write(host_first);
            host_write(host_second);
        end
        row = run_row;
        repeat (idle) @(negedge clk);
        if (stop_ps > 0) begin
            clock_on = 1'b0;
            held_outputs = {busy, done, code, count_off, count_on, status, ro_en, wl_en};
            #(stop_ps / 2);
            if (host_first >= 0) begin
                host_write(host_first);
                host_write(host_second);
                row = run_row;
            end
            #(stop_ps / 2);
            $display("stopped case=%0d held=%0d", case_index,
                     held_outputs === {busy, done, code, count_off, count_on, status, ro_en, wl_en});
            clock_on = 1'b1;
            repeat (2) @(posedge clk);
        end
        done_before = done;
        {busy_rises, busy_falls, done_rises, done_falls, ro_en_rises, ro_en_falls} = '0;

        // start a fraction of a cycle after a clock edge
        @(posedge clk);
        #(start_ps);
        idle_counting = 1'b0;
        start = 1'b1;
        start_at = $realtime;

        cycles = 0;
        while (done_rises == 0 && cycles < RUN_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (cycles == 4) start = 1'b0;
            if (cycles == 10) row = run_row ^ 4'd5;
            if (cycles == 20) sel_busy = sel;
            if (cycles == restart_early || cycles == restart_late) start = 1'b1;
            if (cycles == restart_early + 4 || cycles == restart_late + 4) start = 1'b0;
        end
        if (done_rises == 0)
            $display("timeout case=%0d", case_index);
        start = 1'b0;

        // a start while busy must not leave a second run behind
        repeat (60) @(negedge clk);

        $display({"run case=%0d start=%0d busy_rise=%0d busy_fall=%0d done_rise=%0d done_fall=%0d ",
                  "ro_en_rise=%0d ro_en_fall=%0d busy_rises=%0d busy_falls=%0d done_rises=%0d done_falls=%0d ",
                  "ro_en_rises=%0d ro_en_falls=%0d done_before=%0d code=%0d count_off=%0d count_on=%0d ",
                  "status=%0d busy=%0d done=%0d ro_en=%0d wl_en=%0d sel_busy=%0d sel_idle=%0d idle_clocks=%0d"},
                 case_index, at_ps(start_at), at_ps(busy_rise_at), at_ps(busy_fall_at), at_ps(done_rise_at),
                 at_ps(done_fall_at), at_ps(ro_en_rise_at), at_ps(ro_en_fall_at), busy_rises, busy_falls,
                 done_rises, done_falls, ro_en_rises, ro_en_falls, done_before, code, count_off, count_on,
                 status, busy, done, ro_en, wl_en, sel_busy, sel, idle_clocks);
    endtask

    initial begin
        string path;
        int file, cases;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("error no cases");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0 || $fscanf(file, "%d", cases) != 1) begin
            $display("error cases file %s", path);
            $finish;
        end

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int index = 0; index < cases; index++)
            run_case(file);

        $fclose(file);
        $display("end cases=%0d", case_index + 1);
        $finish;
    end

endmodule
