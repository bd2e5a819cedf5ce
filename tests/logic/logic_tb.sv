// Logic testbench around the analog model

`timescale 1ns / 1ps

// Pass a fitted parameter file with -DMODEL_PARAMETERS. Icarus cannot bind a string
// parameter of the top module into an instance's parameter.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS ""
`endif

module nundax_logic_tb;

    localparam real     REFERENCE_HZ  = 125e6;
    localparam int      WINDOW        = 1024;
    localparam int      SEARCH_BUDGET = 16000;
    localparam int      LOCK_BUDGET   = 24 * WINDOW;
    localparam int      K_CAL         = 4681;
    localparam [20:0]   N_RESET       = {5'd22, 16'h6666};

    localparam logic [2:0] NDIV = 3'd0, CTRL = 3'd1, BAND = 3'd2, PUMP = 3'd3, STATUS = 3'd4;
    localparam logic [2:0] BIAS = 3'd0, SEARCH = 3'd1, SELECT = 3'd2, CALIBRATE = 3'd3,
                           ACQUIRE = 3'd4, LOCKED = 3'd5, OPEN = 3'd6, RESTART = 3'd7;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [2:0]  cfg_addr = '0;
    logic [20:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    wire  [20:0] cfg_rdata;
    wire  [3:0]  p;
    wire  [5:0]  band;
    wire  [6:0]  pump;
    wire         cp_en, lock;
    wire  [1:0]  preset;
    wire         model_div, model_low, model_high;
    real         vctrl, ring_hz;

    always #4 ref_clk = ~ref_clk;

    // Reset from time zero with an edge, so the logic's outputs are known after the first
    // update. Hold the model's band at its reset value until then, because the model stops
    // on an unknown band in its own time-zero set-up.
    logic [5:0] model_band = 6'd32;

    initial begin
        rst_n = 1'b0;
        #0.001;
        forever begin
            model_band = band;
            @(band);
        end
    end

    // Stand between the model and the logic: a bench oscillator in place of the divided
    // clock, dropped divided edges and forced comparator trips.
    int    div_source = 0;
    real   oscillator_ns = 10.5;
    int    drop_every = 667;
    int    divided = 0;
    logic  oscillator = 1'b0;
    logic  pass_edge = 1'b1;
    logic  force_low = 1'b0, force_high = 1'b0;
    wire   div_clk;

    always #(oscillator_ns / 2.0) oscillator = ~oscillator;

    always @(negedge model_div) begin
        divided++;
        pass_edge = !(div_source == 2 && divided % drop_every == 0);
    end

    assign div_clk = div_source == 1 ? oscillator : model_div & pass_edge;

    nundax_logic dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .vctrl_low  (model_low | force_low),
        .vctrl_high (model_high | force_high),
        .cfg_addr   (cfg_addr),
        .cfg_wdata  (cfg_wdata),
        .cfg_we     (cfg_we),
        .cfg_rdata  (cfg_rdata),
        .p          (p),
        .band       (band),
        .pump       (pump),
        .cp_en      (cp_en),
        .preset     (preset),
        .lock       (lock)
    );

    nundax_analog_model #(.PARAMETERS(`MODEL_PARAMETERS)) model (
        .ref_clk    (ref_clk),
        .cp_en      (cp_en),
        .preset     (preset),
        .pump       (pump),
        .band       (model_band),
        .p          (p),
        .div_clk    (model_div),
        .vctrl_low  (model_low),
        .vctrl_high (model_high),
        .vctrl      (vctrl),
        .ring_hz    (ring_hz)
    );

    // Ring option: band 32 runs CARRY_STEP from band 31 at every vctrl point, and the bands
    // above keep their ratios to band 32. A case sets stepped_carry before its reset is released.
    localparam real CARRY_STEP = -0.01;
    bit stepped_carry = 1'b0;
    bit carry_applied = 1'b0;

`ifdef NUNDAX_ANALOG_STANDIN
    task automatic apply_carry();
        model.carry_step = CARRY_STEP;
    endtask

    function automatic real band_at_mid(input logic [5:0] code);
        return model.band_hz(code, model.V_MID);
    endfunction
`else
    task automatic apply_carry();
        int  row;
        real factor;
        row = model.ring.MAX_POINTS;
        for (int k = 0; k < model.ring.points; k++) begin
            factor = (1.0 + CARRY_STEP) * model.ring.hertz[31 * row + k] / model.ring.hertz[32 * row + k];
            for (int code = 32; code < 64; code++)
                model.ring.hertz[code * row + k] = factor * model.ring.hertz[code * row + k];
        end
    endtask

    function automatic real band_at_mid(input logic [5:0] code);
        return model.ring.frequency(code, model.cp.preset_mid);
    endfunction
`endif

    // bookkeeping of the run
    string case_name;
    bit    trace = 1'b0;
    int    failures = 0;
    int    unknown_outputs = 0;
    int    searches = 0;
    int    model_edges = 0;
    logic [7:0] visited = '0;
    logic [2:0] state_before = BIAS;
    real   select_hz [0:63];
    bit    select_seen [0:63];
    real   low_hz, high_hz;

    always @(posedge model_div) model_edges++;

    always @(posedge ref_clk) begin
        if (rst_n) begin
            if (^{cfg_rdata, p, band, pump, cp_en, preset, lock} === 1'bx) begin
                unknown_outputs++;
                if (unknown_outputs <= 3)
                    $display("logic_tb: unknown output at %0t: rdata %h p %h band %h pump %h cp_en %b preset %b lock %b",
                             $time, cfg_rdata, p, band, pump, cp_en, preset, lock);
            end
            visited[dut.state] = 1'b1;
            if (dut.state == SEARCH && state_before != SEARCH) begin
                searches++;
                foreach (select_seen[i]) select_seen[i] = 1'b0;
            end
            if (dut.state == SELECT && preset == 2'b10) begin
                select_hz[band]   = ring_hz;
                select_seen[band] = 1'b1;
            end
            if (preset == 2'b01) low_hz = ring_hz;
            if (preset == 2'b11) high_hz = ring_hz;
            state_before = dut.state;
        end
    end

    always @(posedge ref_clk)
        if (trace && dut.lock_detect.window_end)
            $display("trace %0d state %0d sum %0d next %0d good %0d lock %b vctrl %.3f band %0d", $rtoi($realtime / 8.0),
                     dut.state, dut.lock_detect.sum, dut.lock_detect.sum_next, dut.lock_detect.good_windows, lock, vctrl, band);

    // checks and register access
    task automatic check(input bit ok, input string name, input string detail);
        if (ok)
            $display("check %s.%s ok %s", case_name, name, detail);
        else
            $display("check %s.%s FAIL %s", case_name, name, detail);
        if (!ok)
            failures++;
    endtask

    task automatic write(input logic [2:0] address, input logic [20:0] data);
        @(negedge ref_clk);
        cfg_addr  = address;
        cfg_wdata = data;
        cfg_we    = 1'b1;
        @(negedge ref_clk);
        cfg_we    = 1'b0;
    endtask

    task automatic read(input logic [2:0] address, output logic [20:0] data);
        @(negedge ref_clk);
        cfg_addr = address;
        #1 data = cfg_rdata;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    function automatic real ratio(input logic [20:0] word);
        ratio = $itor(word) / 65536.0;
    endfunction

    function automatic logic [20:0] scaled(input logic [20:0] word, input real factor);
        scaled = 21'($rtoi($itor(word) * factor + 0.5));
    endfunction

    function automatic real search_count(input real hertz);
        search_count = 512.0 * hertz / (ratio(dut.n_word) * REFERENCE_HZ);
    endfunction

    function automatic real distance(input real count);
        distance = count > 512.0 ? count - 512.0 : 512.0 - count;
    endfunction

    // Wait for a state within a budget of reference cycles; true when it came.
    task automatic reach(input logic [2:0] target, input int budget, output bit came);
        int waited;
        waited = 0;
        while (dut.state != target && waited < budget) begin
            @(posedge ref_clk);
            waited++;
        end
        came = dut.state == target;
    endtask

    task automatic start_case();
        rst_n      = 1'b0;
        div_source = 0;
        force_low  = 1'b0;
        force_high = 1'b0;
        cycles(10);

        // reshape the ring once, after the model has set up its tables
        if (stepped_carry && !carry_applied) begin
            apply_carry();
            carry_applied = 1'b1;
            $display("logic_tb: band 32 at %.4f GHz, %+.2f%% from band 31 at %.4f GHz, at v_mid",
                     band_at_mid(6'd32) * 1e-9, (band_at_mid(6'd32) / band_at_mid(6'd31) - 1.0) * 100.0,
                     band_at_mid(6'd31) * 1e-9);
        end
        @(negedge ref_clk) rst_n = 1'b1;
    endtask

    // Judge the search and calibration that closed the loop, then lock and its hold.
    task automatic judge_start(input string label, input bit calibrated);
        bit   came;
        real  chosen, other, difference, expected;
        int   below, above;
        logic [20:0] status;

        reach(ACQUIRE, 2 * SEARCH_BUDGET, came);
        check(came, $sformatf("%s_closed", label), $sformatf("state %0d, band %0d", dut.state, band));
        if (!came)
            return;
        read(STATUS, status);
        check(status[2] == 1'b0, $sformatf("%s_band_found", label), "");
        if (calibrated)
            check(status[3] == 1'b0, $sformatf("%s_calibrated", label), "");

        // nearer bracketing band within 7 counts of the target
        if (!dut.band_override) begin
            chosen = select_seen[band] ? search_count(select_hz[band]) : 0.0;
            below  = band == 0 ? 0 : band - 1;
            above  = band == 63 ? 63 : band + 1;
            other  = select_seen[above] && above != band ? search_count(select_hz[above])
                   : select_seen[below] && below != band ? search_count(select_hz[below]) : chosen;
            check(select_seen[band] && distance(chosen) <= 8.0 && distance(chosen) <= distance(other) + 1.0,
                  $sformatf("%s_band", label), $sformatf("band %0d counts %.1f, other bracket %.1f", band, chosen, other));
        end

        // round(K_cal / count difference) - 1 from the model's own frequencies
        if (calibrated) begin
            difference = 4096.0 * (high_hz - low_hz) / (ratio(dut.n_word) * REFERENCE_HZ);
            expected   = $floor(K_CAL / difference + 0.5) - 1.0;
            check(difference > 0.0 && pump >= expected - 1.0 && pump <= expected + 1.0, $sformatf("%s_pump", label),
                  $sformatf("code %0d against %.0f from %.1f counts", pump, expected, difference));
        end
        judge_lock(label);
    endtask

    task automatic judge_lock(input string label);
        bit  came;
        int  edges;
        logic [20:0] status;

        reach(LOCKED, LOCK_BUDGET, came);
        check(came && lock, $sformatf("%s_lock", label), $sformatf("state %0d, vctrl %.3f V", dut.state, vctrl));
        if (!came)
            return;

        // hold for four windows at N x 125 MHz
        edges = model_edges;
        cycles(4 * WINDOW);
        edges = model_edges - edges;
        read(STATUS, status);
        check(lock && dut.state == LOCKED && edges >= 4 * WINDOW - 2 && edges <= 4 * WINDOW + 2,
              $sformatf("%s_hold", label), $sformatf("%0d divided edges in %0d cycles, ring %.6f GHz for %.6f GHz, vctrl %.3f V",
              edges, 4 * WINDOW, ring_hz * 1e-9, ratio(dut.n_word) * 0.125, vctrl));
    endtask

    task automatic finish_case();
        check(unknown_outputs == 0, "unknown_outputs", $sformatf("%0d cycles", unknown_outputs));
        if (failures == 0)
            $display("case %s pass failures=0 cycles=%0d", case_name, $rtoi($realtime / 8.0));
        else
            $display("case %s FAIL failures=%0d cycles=%0d", case_name, failures, $rtoi($realtime / 8.0));
        $display("logic_tb: done");
        $finish;
    endtask

    // cases
    task automatic lock_at(input logic [20:0] word);
        start_case();
        cycles(20);
        if (word != N_RESET)
            write(NDIV, word);
        judge_start("start", 1'b1);
        check(ratio(dut.n_word) == ratio(word), "ratio", $sformatf("N = %.5f", ratio(dut.n_word)));
    endtask

    task automatic no_band();
        bit came;
        logic [20:0] status;
        start_case();
        div_source = 1;
        reach(OPEN, SEARCH_BUDGET, came);
        read(STATUS, status);
        check(came && status[2], "band_fail", $sformatf("state %0d, status %h", dut.state, status));
        cycles(20000);
        check(dut.state == OPEN && !cp_en && preset == 2'b10 && !lock, "stays_open",
              $sformatf("state %0d, cp_en %b, preset %b", dut.state, cp_en, preset));
        read(STATUS, status);
        check(!status[3] && !status[0], "no_other_flags", $sformatf("status %h", status));
    endtask

    task automatic cal_fail();
        bit came;
        logic [20:0] status, code;
        start_case();
        cycles(20);
        write(PUMP, 21'd45);
        reach(CALIBRATE, SEARCH_BUDGET, came);
        check(came, "calibrating", "");

        // a ring that does not tune: a fixed clock in place of the divided one
        oscillator_ns = 8.0;
        div_source    = 1;
        reach(ACQUIRE, SEARCH_BUDGET, came);
        div_source = 0;
        read(STATUS, status);
        read(PUMP, code);
        check(came && status[3] && code == 21'd45 && pump == 7'd45 && cp_en && preset == 2'b00, "closed_on_register",
              $sformatf("state %0d, status %h, code %0d, cp_en %b, preset %b", dut.state, status, code, cp_en, preset));
        judge_lock("register_code");
    endtask

    task automatic ndiv_range();
        logic [20:0] value, status;
        int restarts;
        lock_at(N_RESET);
        restarts = searches;
        write(NDIV, {5'd27, 16'h0000});
        cycles(4);
        read(NDIV, value);
        read(STATUS, status);
        check(value == N_RESET && status[4] && dut.n_word == N_RESET, "refuse_27", $sformatf("NDIV %h, status %h", value, status));
        write(STATUS, 21'h10);
        read(STATUS, status);
        check(!status[4], "clear_error", $sformatf("status %h", status));
        write(NDIV, {5'd18, 16'hFFFF});
        cycles(4);
        read(NDIV, value);
        read(STATUS, status);
        check(value == N_RESET && status[4] && dut.n_word == N_RESET, "refuse_18p99", $sformatf("NDIV %h, status %h", value, status));
        cycles(2 * WINDOW);
        check(searches == restarts && dut.state == LOCKED && lock, "no_restart", $sformatf("state %0d", dut.state));
    endtask

    task automatic write_during(input logic [2:0] during, input real factor);
        bit came;
        logic [20:0] held, value;
        real difference, expected;
        start_case();
        reach(during, SEARCH_BUDGET, came);
        if (during == CALIBRATE)
            while (!dut.sequencer.upper) @(posedge ref_clk);
        cycles(100);
        held = scaled(N_RESET, factor);
        write(NDIV, held);
        read(NDIV, value);
        check(came && value == held && dut.n_word == N_RESET, "held", $sformatf("NDIV %h, N in use %h", value, dut.n_word));
        while (dut.state != ACQUIRE && dut.state != RESTART && searches == 1) begin
            @(posedge ref_clk);
            if (dut.n_word != N_RESET) break;
        end
        cycles(2);
        check(dut.state == ACQUIRE && dut.n_word == held && searches == 1, "applied_at_close",
              $sformatf("state %0d, N in use %h, searches %0d", dut.state, dut.n_word, searches));

        // the calibration counts saw the old N
        difference = 4096.0 * (high_hz - low_hz) / (ratio(N_RESET) * REFERENCE_HZ);
        expected   = $floor(K_CAL / difference + 0.5) - 1.0;
        check(pump >= expected - 1.0 && pump <= expected + 1.0, "pump",
              $sformatf("code %0d against %.0f", pump, expected));
        cycles(200);
        check(dut.word_div == {1'b1, held}, "crossed", $sformatf("divided-domain word %h", dut.word_div));
        judge_lock("after");
    endtask

    // A held N beyond 1% of the calibrated one starts the sequence again at loop close.
    task automatic write_search_restart();
        bit came;
        logic [20:0] held;
        start_case();
        reach(SEARCH, SEARCH_BUDGET, came);
        cycles(100);
        held = scaled(N_RESET, 1.015);
        write(NDIV, held);
        reach(RESTART, 2 * SEARCH_BUDGET, came);
        check(came && cp_en == 1'b0 && dut.n_word == held && searches == 1, "restarted_at_close",
              $sformatf("state %0d, cp_en %b, N in use %h", dut.state, cp_en, dut.n_word));
        judge_start("after", 1'b1);
        check(searches == 2 && dut.n_word == held, "searched_again", $sformatf("searches %0d", searches));
    endtask

    task automatic step_case(input real factor, input bit restart);
        logic [5:0]  band_before;
        logic [20:0] word;
        int          restarts;
        lock_at(N_RESET);
        band_before   = band;
        restarts = searches;
        visited  = '0;
        word     = scaled(dut.n_word, factor);
        write(NDIV, word);
        cycles(20);
        if (restart) begin
            check(searches == restarts + 1, "restarted", $sformatf("state %0d", dut.state));
            judge_start("relock", 1'b1);
        end else begin
            check(searches == restarts && band == band_before && visited[SEARCH] == 1'b0, "kept_band",
                  $sformatf("band %0d from %0d, state %0d", band, band_before, dut.state));
            judge_lock("relock");
            check(searches == restarts && band == band_before, "still_kept", $sformatf("band %0d", band));
        end
        check(dut.n_word == word, "ratio", $sformatf("N = %.5f", ratio(dut.n_word)));
    endtask

    task automatic slip();
        bit came;
        int waited;
        logic [20:0] status;
        lock_at(N_RESET);

        // drop one divided edge in 667 ahead of the logic, a ring 0.15% short
        div_source = 2;
        waited = 0;
        while (!dut.lost_set && waited < 8 * WINDOW) begin
            @(posedge ref_clk);
            waited++;
        end
        check(dut.lost_set, "lost", $sformatf("after %0d cycles", waited));
        check(waited <= 4 * WINDOW, "lost_within_four_windows", $sformatf("%0d cycles", waited));
        cycles(4);
        div_source = 0;
        read(STATUS, status);
        check(status[1] && !status[0] && (dut.state == SEARCH || dut.state == RESTART), "relock_started",
              $sformatf("status %h, state %0d", status, dut.state));
        judge_start("relock", 1'b1);
        read(STATUS, status);
        check(status[1], "lost_sticky", $sformatf("status %h", status));
    endtask

    task automatic drift();
        logic [20:0] status;
        int restarts;
        lock_at(N_RESET);
        restarts   = searches;
        force_high = 1'b1;
        cycles(16);
        force_high = 1'b0;
        read(STATUS, status);
        check(status[5] && searches == restarts + 1, "drift", $sformatf("status %h, state %0d", status, dut.state));
        judge_start("relock", 1'b1);
        write(STATUS, 21'h20);
        read(STATUS, status);
        check(!status[5], "clear_drift", $sformatf("status %h", status));
    endtask

    task automatic overrides();
        logic [5:0]  first_band;
        logic [6:0]  first_code;
        logic [20:0] value;
        lock_at(N_RESET);
        first_band = band;
        first_code = pump;
        step_to(scaled(N_RESET, 1.015));
        judge_start("moved", 1'b1);

        // write back the first band and a different code, and return to the first N
        write(BAND, 21'(first_band));
        write(PUMP, 21'(first_code + 7'd2));
        write(CTRL, 21'hF);
        visited = '0;
        write(NDIV, N_RESET);
        cycles(20);
        check(visited[SEARCH] == 0 && visited[SELECT] == 0 && visited[CALIBRATE] == 0 && cp_en, "skipped",
              $sformatf("states visited %b", visited));
        read(BAND, value);
        check(band == first_band && value == 21'(first_band), "band", $sformatf("band %0d", band));
        read(PUMP, value);
        check(pump == first_code + 7'd2 && value == 21'(first_code + 7'd2), "pump", $sformatf("code %0d", pump));
        judge_lock("override");
    endtask

    task automatic step_to(input logic [20:0] word);
        write(NDIV, word);
        cycles(20);
    endtask

    task automatic band_fail_recovery();
        bit came;
        logic [20:0] status;
        int restarts;
        lock_at(N_RESET);

        // a failed search for a new N, then the last good N written back
        div_source    = 1;
        oscillator_ns = 10.5;
        step_to(scaled(N_RESET, 1.015));
        reach(OPEN, SEARCH_BUDGET, came);
        read(STATUS, status);
        check(came && status[2], "band_fail", $sformatf("state %0d, status %h", dut.state, status));
        write(STATUS, 21'h04);
        read(STATUS, status);
        check(!status[2], "clear_band_fail", $sformatf("status %h", status));
        div_source = 0;
        restarts   = searches;
        step_to(N_RESET);
        check(searches == restarts + 1, "restarted", $sformatf("state %0d", dut.state));
        judge_start("recovered", 1'b1);
    endtask

    task automatic consecutive_steps();
        logic [5:0]  first_band;
        logic [20:0] status;
        int restarts;
        lock_at(N_RESET);
        first_band = band;
        restarts   = searches;
        step_to(scaled(dut.n_word, 1.01));
        check(band == first_band && searches == restarts, "first_step_kept", $sformatf("band %0d", band));
        judge_lock("first");
        step_to(scaled(dut.n_word, 1.01));
        check(band == first_band + 1 && searches == restarts, "second_step_moved",
              $sformatf("band %0d from %0d, state %0d", band, first_band, dut.state));
        judge_lock("second");
        read(STATUS, status);
        check(!status[1] && searches == restarts, "no_lost_no_search", $sformatf("status %h", status));
    endtask

    // Ask band search for a target near the ring's downward carry into band 32, then judge
    // the kept band at v_mid against the target, and the calibration and lock that follow.
    task automatic search_across_carry(input logic [5:0] reference_band, input real offset);
        logic [20:0] word, status;
        real target_hz, error;
        string counted;
        stepped_carry = 1'b1;
        start_case();
        target_hz = band_at_mid(reference_band) * (1.0 + offset);
        word      = 21'($rtoi(target_hz / REFERENCE_HZ * 65536.0 + 0.5));
        $display("logic_tb: target %.4f GHz, %+.2f%% from band %0d, N = %.5f", target_hz * 1e-9, offset * 100.0,
                 reference_band, ratio(word));
        cycles(20);
        write(NDIV, word);
        judge_start("start", 1'b1);

        // judge the kept band at v_mid, and list the bands that the selection counted
        counted = "";
        foreach (select_seen[code])
            if (select_seen[code])
                counted = {counted, $sformatf(" %0d", code)};
        error = band_at_mid(band) / (ratio(word) * REFERENCE_HZ) - 1.0;
        check(error >= -0.014 && error <= 0.014, "kept_band",
              $sformatf("band %0d at %.4f GHz, %+.2f%% from the target at v_mid, counted%s", band,
                        band_at_mid(band) * 1e-9, error * 100.0, counted));
        read(STATUS, status);
        check(!status[2] && !status[1] && !status[5] && searches == 1, "one_search",
              $sformatf("status %h, searches %0d", status, searches));
    endtask

    // Two 1% steps down from just above band 32, the second of which moves the loop to band 31
    // with the loop closed. Across the carry that move runs the ring 1% faster, not slower.
    task automatic move_across_carry();
        logic [20:0] status;
        int restarts;
        search_across_carry(6'd32, 0.001);
        check(band == 6'd32, "locked_on_32", $sformatf("band %0d", band));
        restarts = searches;
        step_to(scaled(dut.n_word, 0.99));
        check(band == 6'd32 && searches == restarts, "first_step_kept", $sformatf("band %0d", band));
        judge_lock("first");
        step_to(scaled(dut.n_word, 0.99));
        check(band == 6'd31 && searches == restarts, "second_step_moved",
              $sformatf("band %0d, state %0d", band, dut.state));
        judge_lock("second");
        read(STATUS, status);
        check(!status[1] && !status[5] && searches == restarts, "no_drift_no_search",
              $sformatf("status %h, searches %0d, vctrl %.3f V", status, searches, vctrl));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "lock_22p4";
        $display("logic_tb: case %s", case_name);
        trace = $test$plusargs("trace");
        if (case_name == "lock_19p2")
            lock_at(scaled(N_RESET, 19.2 / 22.4));
        else if (case_name == "lock_22p4")
            lock_at(N_RESET);
        else if (case_name == "lock_25p6")
            lock_at(scaled(N_RESET, 25.6 / 22.4));
        else if (case_name == "no_band")
            no_band();
        else if (case_name == "cal_fail")
            cal_fail();
        else if (case_name == "ndiv_range")
            ndiv_range();
        else if (case_name == "write_search")
            write_during(SEARCH, 1.005);
        else if (case_name == "write_search_restart")
            write_search_restart();
        else if (case_name == "write_calibration")
            write_during(CALIBRATE, 1.01);
        else if (case_name == "step_1pct")
            step_case(1.01, 1'b0);
        else if (case_name == "step_1p5pct")
            step_case(1.015, 1'b1);
        else if (case_name == "slip")
            slip();
        else if (case_name == "drift")
            drift();
        else if (case_name == "overrides")
            overrides();
        else if (case_name == "band_fail_recovery")
            band_fail_recovery();
        else if (case_name == "consecutive_steps")
            consecutive_steps();
        else if (case_name == "carry_above_31")
            search_across_carry(6'd31, 0.003);
        else if (case_name == "carry_between")
            search_across_carry(6'd31, -0.005);
        else if (case_name == "carry_below_32")
            search_across_carry(6'd32, -0.003);
        else if (case_name == "carry_move_down")
            move_across_carry();
        else
            check(1'b0, "known", "no such case");
        finish_case();
    end

endmodule
