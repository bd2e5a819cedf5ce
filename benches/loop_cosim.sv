// Loop bench logic for ngspice co-simulation

// Keep a femtosecond precision. With 1 ps, the whole loop deck stopped with "timestep too small" 52 ns
// after the reference started, 2 ps after one of its falling edges, at every corner.
`timescale 1ns / 1fs

module nundax_loop_cosim #(
    parameter int  N_INT           = 22,
    parameter int  N_FRAC          = 26214,
    parameter bit  DITHER          = 1'b1,
    parameter real RELEASE_NS      = 90.0,
    parameter int  WATCH_EDGES     = 8,
    parameter int  WORD_LAG        = 1,
    parameter real PHASE_ERROR_NS  = 0.6,
    parameter real ENABLE_LEAD_NS  = 3.0,
    parameter real REFERENCE_NS    = 8.0,
    parameter real OUTPUT_DELAY_NS = 0.25,
    parameter bit  DRIVE_REFERENCE = 1'b1,
    parameter      RECORD          = ""
) (
    input  logic [0:0] in,
    output logic [8:0] out
);

    // d_cosim maps the first node of a vector to its most significant bit:
    // out = {bound_hit, preset[1:0], cp_en, ref_clk, p[3:0]}
    localparam logic [1:0] PRESET_MID = 2'b10;
    localparam logic [1:0] PRESET_OFF = 2'b00;

    logic       div_clk;
    logic       rst_n = 1'b0;
    logic       ref_clk = 1'b0;
    logic       cp_en = 1'b0;
    logic [1:0] preset = PRESET_OFF;
    logic [3:0] p;
    logic       bound_hit;

    assign div_clk = in[0];
    assign out = {bound_hit, preset, cp_en, ref_clk, p};

    nundax_mash #(.WIDTH(16)) mash (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .n_int     (5'(N_INT)),
        .n_frac    (16'(N_FRAC)),
        .dither_en (DITHER),
        .p         (p),
        .y         (),
        .bound_hit (bound_hit)
    );

    if (WORD_LAG < 0 || WORD_LAG > 2) begin : g_lag
        $error("nundax_loop_cosim: WORD_LAG must be 0, 1 or 2");
    end

    // Under d_cosim (DRIVE_REFERENCE = 0) the deck's sources make the reference, the pump enable and the preset,
    // and the module only prints where the reference belongs. d_cosim cannot take back an output posted in a time
    // step that ngspice rejects, so a clock made here by delays would lose an edge now and then.
    // Set the preset 0.1 ns in, because d_cosim passes on changes only, never the values at time zero.
    initial if (DRIVE_REFERENCE) #0.1 preset = PRESET_MID;

    // Release the modulator just after a divided edge, so that its first word is written on the next one.
    real edge_time [$];
    int  word_sent [$];
    bit  placed = 1'b0;
    real start_in;
    real first_reference;

    always @(posedge div_clk) begin
        if (!rst_n && $realtime >= RELEASE_NS) begin
            #0.1 rst_n = 1'b1;
            $display("loop_cosim: modulator released at %0.3f ns", $realtime);
            $fflush();
        end else if (rst_n && !placed) begin
            watch();
        end
    end

    // The word written at edge k sets the division from edge k + WORD_LAG to the edge after it. The word is
    // read 1 ps after the edge, once the modulator's registers have taken their new values.
    task automatic watch();
        real now, ring_ns, next_edge, reference_edge;
        int  newest, total, ahead;
        now = $realtime;
        #0.001;
        edge_time.push_back(now);
        word_sent.push_back(16 + p);
        newest = edge_time.size() - 1;
        if (newest < WATCH_EDGES + WORD_LAG)
            return;

        // mean ring period over the watched divisions
        total = 0;
        for (int j = WORD_LAG; j < newest; j++)
            total += word_sent[j - WORD_LAG];
        ring_ns = (edge_time[newest] - edge_time[WORD_LAG]) / total;

        // the first divided edge whose division is fully known, and the reference edge ahead of it
        ahead = 0;
        for (int j = newest; j <= newest + WORD_LAG; j++)
            ahead += word_sent[j - WORD_LAG];
        next_edge = now + ahead * ring_ns;
        reference_edge = next_edge - PHASE_ERROR_NS;
        $display("loop_cosim: ring period %0.4f ps over %0d divisions, divided edge due at %0.6f ns, reference placed at %0.6f ns",
                 ring_ns * 1.0e3, newest - WORD_LAG, next_edge, reference_edge);
        $fflush();
        start_in = reference_edge - now;
        first_reference = reference_edge;
        placed = 1'b1;
    endtask

    // Hold vctrl at v_mid until the loop closes, as reset does. Then release the preset, enable the pump and
    // run the reference from its first edge on. All are scheduled one output delay early because d_cosim
    // delays every output by that much.
    initial if (DRIVE_REFERENCE) begin
        wait (placed);
        #(start_in - ENABLE_LEAD_NS - OUTPUT_DELAY_NS);
        preset = PRESET_OFF;
        cp_en = 1'b1;
        #(ENABLE_LEAD_NS) ref_clk = 1'b1;
        forever #(REFERENCE_NS / 2.0) ref_clk = ~ref_clk;
    end

    // Report the divided edge's distance from the nearest reference edge every eighth cycle, and its mean
    // over the last 32 cycles, which the modulator's own phase moves by a few tens of picoseconds only.
    real errors [$];
    int  cycle = 0;

    always @(posedge div_clk) begin
        real error, total;
        if (placed && $realtime > first_reference - REFERENCE_NS / 2.0) begin
            error = $realtime - first_reference;
            error = error - REFERENCE_NS * $floor(error / REFERENCE_NS + 0.5);
            errors.push_back(error);
            if (errors.size() > 32)
                void'(errors.pop_front());
            cycle++;
            if (cycle % 8 == 0) begin
                total = 0.0;
                foreach (errors[k])
                    total += errors[k];
                $display("loop_cosim: cycle %0d, divided edge %0.1f ps from the reference, %0.1f ps over the last %0d",
                         cycle, error * 1.0e3, total / errors.size() * 1.0e3, errors.size());
                $fflush();
            end
        end
    end

    // Write every change of the outputs with its time, so that the bench can count the edges that reach the
    // analog side against those that left.
    int record_file = 0;

    initial if (RECORD != "") begin
        record_file = $fopen(RECORD, "w");
        if (record_file == 0)
            $fatal(1, "nundax_loop_cosim: cannot write %s", RECORD);
    end

    always @(out)
        if (record_file != 0) begin
            $fwrite(record_file, "%.6f %b\n", $realtime, out);
            $fflush(record_file);
        end

    // Report the run's progress in the log every 100 ns of divided clock.
    real next_report = 100.0;

    always @(posedge div_clk) begin
        if ($realtime >= next_report) begin
            $display("loop_cosim: %0.0f ns", $realtime);
            $fflush();
            next_report = next_report + 100.0;
        end
    end

endmodule
