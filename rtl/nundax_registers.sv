// Configuration registers

`timescale 1ns / 1ps

module nundax_registers #(
    parameter logic [20:0] N_RESET    = {5'd22, 16'h6666},
    parameter logic [5:0]  BAND_RESET = 6'd32,
    parameter logic [6:0]  PUMP_RESET = 7'd39
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  cfg_addr,
    input  logic [20:0] cfg_wdata,
    input  logic        cfg_we,
    output logic [20:0] cfg_rdata,

    output logic [20:0] ndiv_value,
    output logic        ndiv_write,
    output logic        dither_en,
    output logic        auto_relock,
    output logic        band_override,
    output logic        pump_override,
    output logic [5:0]  band_written,
    output logic [6:0]  pump_written,

    input  logic [5:0]  band,
    input  logic [6:0]  pump,
    input  logic        lock,
    input  logic [2:0]  state,
    input  logic        lost_set,
    input  logic        band_fail_set,
    input  logic        cal_fail_set,
    input  logic        drift_set
);

    localparam logic [2:0] NDIV   = 3'd0;
    localparam logic [2:0] CTRL   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] PUMP   = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;

    localparam logic [4:0] N_INT_MIN = 5'd19;
    localparam logic [4:0] N_INT_MAX = 5'd26;

    logic lost, band_fail, cal_fail, ndiv_error, drift;
    logic ndiv_legal, status_write;

    // N from 19.0 up to but not including 27.0
    assign ndiv_legal   = cfg_wdata[20:16] >= N_INT_MIN && cfg_wdata[20:16] <= N_INT_MAX;
    assign status_write = cfg_we && cfg_addr == STATUS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ndiv_value    <= N_RESET;
            ndiv_write    <= 1'b0;
            dither_en     <= 1'b1;
            auto_relock   <= 1'b1;
            band_override <= 1'b0;
            pump_override <= 1'b0;
            band_written  <= BAND_RESET;
            pump_written  <= PUMP_RESET;
        end else begin
            ndiv_write <= 1'b0;
            if (cfg_we) begin
                case (cfg_addr)
                    NDIV: begin
                        if (ndiv_legal) begin
                            ndiv_value <= cfg_wdata;
                            ndiv_write <= 1'b1;
                        end
                    end
                    CTRL: begin
                        dither_en     <= cfg_wdata[0];
                        auto_relock   <= cfg_wdata[1];
                        band_override <= cfg_wdata[2];
                        pump_override <= cfg_wdata[3];
                    end
                    BAND: band_written <= cfg_wdata[5:0];
                    PUMP: pump_written <= cfg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    // Hold each event until it is written with 1. A new event wins over a clear in the same cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost       <= 1'b0;
            band_fail  <= 1'b0;
            cal_fail   <= 1'b0;
            ndiv_error <= 1'b0;
            drift      <= 1'b0;
        end else begin
            lost       <= lost_set | (lost & ~(status_write & cfg_wdata[1]));
            band_fail  <= band_fail_set | (band_fail & ~(status_write & cfg_wdata[2]));
            cal_fail   <= cal_fail_set | (cal_fail & ~(status_write & cfg_wdata[3]));
            ndiv_error <= (cfg_we && cfg_addr == NDIV && !ndiv_legal)
                        | (ndiv_error & ~(status_write & cfg_wdata[4]));
            drift      <= drift_set | (drift & ~(status_write & cfg_wdata[5]));
        end
    end

    // read back the values in use
    always_comb begin
        case (cfg_addr)
            NDIV:    cfg_rdata = ndiv_value;
            CTRL:    cfg_rdata = {17'd0, pump_override, band_override, auto_relock, dither_en};
            BAND:    cfg_rdata = {15'd0, band};
            PUMP:    cfg_rdata = {14'd0, pump};
            STATUS:  cfg_rdata = {12'd0, state, drift, ndiv_error, cal_fail, band_fail, lost, lock};
            default: cfg_rdata = '0;
        endcase
    end

endmodule
