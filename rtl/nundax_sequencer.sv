// Start-up sequencer, band search and calibration

`timescale 1ns / 1ps

module nundax_sequencer #(
    parameter int          BIAS_CYCLES     = 256,
    parameter int          SETTLE_CYCLES   = 64,
    parameter int          SEARCH_CYCLES   = 512,
    parameter int          SEARCH_WINDOW   = 7,
    parameter int          CAL_CYCLES      = 4096,
    parameter int          CAL_MIN_COUNT   = 32,
    parameter int          K_CAL           = 4681,
    parameter logic [20:0] N_RESET         = {5'd22, 16'h6666},
    parameter logic [5:0]  BAND_RESET      = 6'd32,
    parameter logic [6:0]  PUMP_RESET      = 7'd39
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [15:0] edge_count,
    input  logic        vctrl_low,
    input  logic        vctrl_high,
    input  logic        lock,
    input  logic        lost,
    output logic        detector_enable,

    input  logic [20:0] ndiv_value,
    input  logic        ndiv_write,
    input  logic        auto_relock,
    input  logic        band_override,
    input  logic        pump_override,
    input  logic [5:0]  band_written,
    input  logic [6:0]  pump_written,

    output logic [20:0] n_word,
    output logic [5:0]  band,
    output logic [6:0]  pump,
    output logic        cp_en,
    output logic [1:0]  preset,
    output logic [2:0]  state,
    output logic        lost_set,
    output logic        band_fail_set,
    output logic        cal_fail_set,
    output logic        drift_set
);

    typedef enum logic [2:0] {
        BIAS      = 3'd0,
        SEARCH    = 3'd1,
        SELECT    = 3'd2,
        CALIBRATE = 3'd3,
        ACQUIRE   = 3'd4,
        LOCKED    = 3'd5,
        OPEN      = 3'd6,
        RESTART   = 3'd7
    } state_t;

    localparam logic [1:0] PRESET_RELEASED = 2'b00;
    localparam logic [1:0] PRESET_LOW      = 2'b01;
    localparam logic [1:0] PRESET_MID      = 2'b10;
    localparam logic [1:0] PRESET_HIGH     = 2'b11;

    localparam logic [15:0] TARGET = 16'(SEARCH_CYCLES);

    state_t      current;
    logic [12:0] timer;
    logic        measuring;
    logic [15:0] count_start, measured;
    logic        step_end;

    logic [2:0]  bit_index;
    logic [5:0]  band_code, search_code, kept_code;
    logic [6:0]  pump_code;
    logic        upper;
    logic [15:0] first_count;
    logic        dividing, divide_start, divide_done;
    logic [15:0] quotient;
    logic        held;
    logic [20:0] n_reference;
    logic        detector_clear;

    // Time each step as a settling wait and then a count. measured is valid with step_end.
    assign step_end = measuring && timer == '0;
    assign measured = edge_count - count_start;

    // A trial band that counts above the target is too fast, because band 63 is the fastest.
    assign kept_code = (measured > TARGET) ? search_code : band_code;

    // bracketing bands, nearer kept, the lower on a tie
    logic [15:0] residue_first, residue_second, residue_best;
    logic [5:0]  band_best;
    logic        second_nearer;

    assign residue_first  = (first_count > TARGET) ? first_count - TARGET : TARGET - first_count;
    assign residue_second = (measured > TARGET) ? measured - TARGET : TARGET - measured;
    assign second_nearer  = upper && residue_second < residue_first;
    assign residue_best   = second_nearer ? residue_second : residue_first;
    assign band_best      = second_nearer ? band_code : band_code - 6'd1;

    // calibration count difference and the divider's inputs for round(K_cal / difference)
    logic signed [16:0] difference;
    logic               difference_short, difference_long;

    assign difference       = $signed({1'b0, measured}) - $signed({1'b0, first_count});
    assign difference_short = difference < CAL_MIN_COUNT;
    assign difference_long  = difference > 2 * K_CAL;

    // start the divider in the cycle that the second count ends, while measured is valid
    assign divide_start = current == CALIBRATE && step_end && upper && !difference_short && !difference_long;

    nundax_divide #(.WIDTH(16)) divide (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (16'(2 * K_CAL) + 16'(difference)),
        .divisor  ({difference[14:0], 1'b0}),
        .quotient (quotient),
        .done     (divide_done)
    );

    // NDIV steps against the present N and against the N that the band was chosen for.
    // A step within 1% rounded to the nearest LSB has 100 |NDIV - N| <= N + 100, which is
    // 100 NDIV <= 101 N + 100 for a step up and 99 N <= 100 NDIV + 100 for a step down.
    // Each side is one signed sum, whose sign alone is needed, so no subtraction waits
    // for another within the reference period.
    function automatic logic small_step(input logic [20:0] value, input logic [20:0] n);
        logic signed [29:0] up, down;
        up   = 30'(n) * 30'sd101 + 30'sd100 - 30'(value) * 30'sd100;
        down = 30'(value) * 30'sd100 + 30'sd100 - 30'(n) * 30'sd99;
        return !up[29] && !down[29];
    endfunction

    // The comparisons take a reference cycle of their own, so they are registered. They
    // are settled when NDIV, N and the band's N have not changed at the last edge, and a
    // write waits in ACQUIRE, LOCKED and OPEN until then. Writes in consecutive cycles act
    // as the last one.
    logic within_present, within_reference, step_up;
    logic changed, settled, write_waiting, write_due;
    assign settled   = !ndiv_write && !changed;
    assign write_due = write_waiting && settled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current        <= BIAS;
            timer          <= 13'(BIAS_CYCLES - 1);
            measuring      <= 1'b0;
            count_start    <= '0;
            bit_index      <= '0;
            band_code      <= BAND_RESET;
            search_code    <= '0;
            pump_code      <= PUMP_RESET;
            upper          <= 1'b0;
            first_count    <= '0;
            dividing       <= 1'b0;
            held           <= 1'b0;
            n_word         <= N_RESET;
            n_reference    <= N_RESET;
            within_present   <= 1'b1;
            within_reference <= 1'b1;
            step_up          <= 1'b0;
            changed          <= 1'b0;
            write_waiting    <= 1'b0;
            detector_clear <= 1'b0;
            lost_set       <= 1'b0;
            band_fail_set  <= 1'b0;
            cal_fail_set   <= 1'b0;
            drift_set      <= 1'b0;
        end else begin
            within_present   <= small_step(ndiv_value, n_word);
            within_reference <= small_step(ndiv_value, n_reference);
            step_up          <= ndiv_value > n_reference;
            changed          <= 1'b0;
            write_waiting    <= write_waiting || ndiv_write;

            detector_clear <= 1'b0;
            lost_set       <= 1'b0;
            band_fail_set  <= 1'b0;
            cal_fail_set   <= 1'b0;
            drift_set      <= 1'b0;

            // run the step timer
            if (timer != '0) begin
                timer <= timer - 1'b1;
            end else if (!measuring && (current == SEARCH || current == SELECT || current == CALIBRATE) && !dividing) begin
                count_start <= edge_count;
                measuring   <= 1'b1;
                timer       <= (current == CALIBRATE) ? 13'(CAL_CYCLES - 1) : 13'(SEARCH_CYCLES - 1);
            end

            case (current)
                BIAS: begin
                    write_waiting <= 1'b0;
                    if (ndiv_write) begin
                        n_word  <= ndiv_value;
                        changed <= 1'b1;
                    end
                    if (timer == '0)
                        begin_search();
                end

                // first trial band, or calibration when the band is overridden
                RESTART: begin
                    write_waiting <= 1'b0;
                    if (ndiv_write || write_waiting) begin
                        n_word  <= ndiv_value;
                        changed <= 1'b1;
                    end
                    timer       <= 13'(SETTLE_CYCLES - 1);
                    upper       <= 1'b0;
                    search_code <= '0;
                    bit_index   <= 3'd5;
                    band_code   <= 6'b100000;
                    if (band_override && pump_override)
                        close_loop();
                    else if (band_override)
                        current <= CALIBRATE;
                    else
                        current <= SEARCH;
                end

                // six trial bands, most significant bit first
                SEARCH: begin
                    write_waiting <= 1'b0;
                    if (ndiv_write)
                        held <= 1'b1;
                    if (step_end) begin
                        measuring   <= 1'b0;
                        timer       <= 13'(SETTLE_CYCLES - 1);
                        search_code <= kept_code;
                        if (bit_index == '0) begin
                            current   <= SELECT;
                            band_code <= kept_code;
                            upper     <= 1'b0;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            band_code <= kept_code | (6'd1 << (bit_index - 1'b1));
                        end
                    end
                end

                // count the search result and the band above it
                SELECT: begin
                    write_waiting <= 1'b0;
                    if (ndiv_write)
                        held <= 1'b1;
                    if (step_end) begin
                        measuring <= 1'b0;
                        timer     <= 13'(SETTLE_CYCLES - 1);
                        if (!upper && band_code != 6'd63) begin
                            first_count <= measured;
                            upper       <= 1'b1;
                            band_code   <= band_code + 1'b1;
                        end else begin
                            band_code <= upper ? band_best : band_code;
                            if ((upper ? residue_best : residue_second) > 16'(SEARCH_WINDOW)) begin
                                band_fail_set <= 1'b1;
                                if (held) begin
                                    n_word  <= ndiv_value;
                                    held    <= 1'b0;
                                    changed <= 1'b1;
                                    begin_search();
                                end else begin
                                    current <= OPEN;
                                end
                            end else if (pump_override) begin
                                close_loop();
                            end else begin
                                current <= CALIBRATE;
                                upper   <= 1'b0;
                            end
                        end
                    end
                end

                // count at v_lo, then at v_hi, then divide
                CALIBRATE: begin
                    write_waiting <= 1'b0;
                    if (ndiv_write)
                        held <= 1'b1;
                    if (step_end && !upper) begin
                        first_count <= measured;
                        upper       <= 1'b1;
                        measuring   <= 1'b0;
                        timer       <= 13'(SETTLE_CYCLES - 1);
                    end else if (step_end) begin
                        measuring <= 1'b0;
                        if (difference_short || difference_long) begin
                            cal_fail_set <= 1'b1;
                            pump_code    <= pump_written;
                            close_loop();
                        end else begin
                            dividing <= 1'b1;
                        end
                    end else if (divide_done) begin
                        dividing <= 1'b0;
                        if (quotient == '0 || quotient > 16'd128) begin
                            cal_fail_set <= 1'b1;
                            pump_code    <= pump_written;
                        end else begin
                            pump_code <= 7'(quotient - 1'b1);
                        end
                        close_loop();
                    end
                end

                ACQUIRE, LOCKED: begin
                    if (write_due) begin
                        n_word        <= ndiv_value;
                        changed       <= 1'b1;
                        write_waiting <= 1'b0;
                        if (!within_present) begin
                            begin_search();
                        end else if (!within_reference && !band_override) begin
                            if ((step_up && band_code == 6'd63) || (!step_up && band_code == 6'd0)) begin
                                begin_search();
                            end else begin
                                // move to the adjacent band with the loop closed
                                band_code      <= step_up ? band_code + 1'b1 : band_code - 1'b1;
                                n_reference    <= ndiv_value;
                                detector_clear <= 1'b1;
                                current        <= ACQUIRE;
                            end
                        end
                    end else if (current == ACQUIRE) begin
                        if (lock && !detector_clear)
                            current <= LOCKED;
                    end else if (lost) begin
                        lost_set <= 1'b1;
                        if (auto_relock)
                            begin_search();
                        else
                            current <= ACQUIRE;
                    end else if (vctrl_low || vctrl_high) begin
                        drift_set <= 1'b1;
                        if (auto_relock)
                            begin_search();
                    end
                end

                // band_fail: the loop stays open until a new N is written
                OPEN: begin
                    if (write_due) begin
                        n_word        <= ndiv_value;
                        changed       <= 1'b1;
                        write_waiting <= 1'b0;
                        begin_search();
                    end
                end
            endcase
        end
    end

    // Start band search again. The band's N is set only when the loop closes, so a write
    // after a failed search never keeps a band that was not found.
    task automatic begin_search();
        measuring <= 1'b0;
        dividing  <= 1'b0;
        current   <= RESTART;
    endtask

    // Release the preset and enable the pump. A held N within 1% of the calibrated N keeps
    // the band, and a larger one starts the sequence again, as does a held N whose
    // comparison has not settled.
    task automatic close_loop();
        n_reference <= n_word;
        changed     <= 1'b1;
        if (held) begin
            held   <= 1'b0;
            n_word <= ndiv_value;
        end
        if (held && !(settled && within_present))
            begin_search();
        else
            current <= ACQUIRE;
    endtask

    // register the analog controls
    logic closed;
    assign closed          = current == ACQUIRE || current == LOCKED;
    assign detector_enable = closed && !detector_clear;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cp_en  <= 1'b0;
            preset <= PRESET_MID;
            band   <= BAND_RESET;
            pump   <= PUMP_RESET;
        end else begin
            cp_en <= closed;
            band  <= band_override ? band_written : band_code;
            pump  <= pump_override ? pump_written : pump_code;
            if (closed)
                preset <= PRESET_RELEASED;
            else if (current == CALIBRATE)
                preset <= upper ? PRESET_HIGH : PRESET_LOW;
            else
                preset <= PRESET_MID;
        end
    end

    assign state = current;

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n) begin
            assert (!(cp_en && preset != PRESET_RELEASED))
                else $error("nundax_sequencer: pump enabled with the preset applied");
            if (current == SEARCH)
                assert (bit_index <= 3'd5) else $error("nundax_sequencer: search bit %0d", bit_index);
            if (lock)
                assert (cp_en) else $error("nundax_sequencer: lock with the loop open");
        end
    end
`endif

endmodule
