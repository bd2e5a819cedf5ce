// Bias model

`timescale 1ns / 1fs

// Reference currents and the CML tail line of the bias cell, as fitted under their loads
module nundax_bias_model;
    real ib_cp, ib_vtoi, vbn;

    // Set the typical figures of the bias fit
    task automatic defaults();
        ib_cp = 50.27e-6;
        ib_vtoi = 50.30e-6;
        vbn = 0.9618;
    endtask

    // Flag figures that no reader of the bias can run on
    task automatic check();
        if (!(ib_cp > 1e-6 && ib_cp < 500e-6)) $error("bias model: ib_cp %.3g A is outside 1 to 500 uA", ib_cp);
        if (!(ib_vtoi > 1e-6 && ib_vtoi < 500e-6)) $error("bias model: ib_vtoi %.3g A is outside 1 to 500 uA", ib_vtoi);
        if (!(vbn > 0.7 && vbn < 1.2)) $error("bias model: vbn %.4f V is outside 0.7 to 1.2 V", vbn);
    endtask
endmodule
