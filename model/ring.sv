// Ring model

`timescale 1ns / 1fs

// Ring with its V-to-I converter, as frequency against vctrl in every band
module nundax_ring_model #(
    parameter real RING_ERROR = 0.0
);
    localparam int BANDS = 64;
    localparam int MAX_POINTS = 8;

    // The tables hold at the ring fit's ib_vtoi only, so a bias current this far from it is flagged
    localparam real IB_VTOI_TOLERANCE = 0.05;

    real volts [0:MAX_POINTS-1];
    real hertz [0:BANDS*MAX_POINTS-1];
    int  points;
    real ib_vtoi;

    // Set the typical figures. Every band follows f_mid (1 + 0.0988 dv - 0.01 dv^2) over
    // v_mid +- 0.44 V, through the band-35 and band-46 lock points of the presets bench.
    task automatic defaults();
        real anchor_band [0:3];
        real anchor_hz [0:3];
        real middle, dv;
        anchor_band = '{0.0, 35.0, 46.0, 63.0};
        anchor_hz = '{2.010e9, 2.8044e9, 3.190e9, 3.914e9};
        points = 3;
        volts[0] = 0.76;
        volts[1] = 1.2;
        volts[2] = 1.64;
        ib_vtoi = 50e-6;
        for (int band = 0; band < BANDS; band++) begin
            int segment;
            segment = band <= 35 ? 0 : band <= 46 ? 1 : 2;
            middle = anchor_hz[segment] * (anchor_hz[segment + 1] / anchor_hz[segment])
                     ** ((band - anchor_band[segment]) / (anchor_band[segment + 1] - anchor_band[segment]));
            for (int k = 0; k < 3; k++) begin
                dv = volts[k] - 1.2;
                hertz[band * MAX_POINTS + k] = middle * (1.0 + 0.0988 * dv - 0.01 * dv * dv);
            end
        end
    endtask

    // Interpolate a quadratic through the three nearest points
    function automatic real frequency(input logic [5:0] band, input real v);
        int first, base;
        real x0, x1, x2, y0, y1, y2;
        if ($isunknown(band)) return 0.0;
        first = 0;
        while (first + 3 < points && v > volts[first + 2]) first++;
        base = band * MAX_POINTS + first;
        x0 = volts[first];
        x1 = volts[first + 1];
        x2 = volts[first + 2];
        y0 = hertz[base];
        y1 = hertz[base + 1];
        y2 = hertz[base + 2];
        return (1.0 + RING_ERROR) * (y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
                                   + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
                                   + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)));
    endfunction

    // Flag the bias cell's ib_vtoi when the tables no longer hold for it
    task automatic follow(input real bias_ib_vtoi);
        if (!(bias_ib_vtoi > ib_vtoi * (1.0 - IB_VTOI_TOLERANCE) && bias_ib_vtoi < ib_vtoi * (1.0 + IB_VTOI_TOLERANCE)))
            $error("ring model: ib_vtoi %.3f uA is more than %.0f%% from the ring fit's %.3f uA",
                   bias_ib_vtoi * 1e6, IB_VTOI_TOLERANCE * 100.0, ib_vtoi * 1e6);
    endtask

    task automatic check(input logic [5:0] band);
        if ($isunknown(band)) $error("ring model: band is unknown at %0t", $realtime);
    endtask
endmodule
