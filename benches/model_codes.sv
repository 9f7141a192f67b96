// Delay and gain of the real-number model in every code, one line a code.
`timescale 1ns/1ps

module model_codes #(
    parameter PARAMETERS = "ttd_model.par"
);

    logic [5:0] code;
    real        delay_ps;
    real        gain_db;

    ttd_model #(.PARAM_FILE(PARAMETERS)) model (
        .code    (code),
        .delay_ps(delay_ps),
        .gain_db (gain_db)
    );

    initial begin
        for (int k = 0; k < 64; k++) begin
            code = k[5:0];
            #1;
            $display("model %0d %.9f %.9f", code, delay_ps, gain_db);
        end
        $finish;
    end

endmodule
