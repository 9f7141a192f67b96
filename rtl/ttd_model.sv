// Real-number model of the delay line, cascading each bit's two-port at the corner being modelled.
`timescale 1ns/1ps

module ttd_model #(
    parameter PARAM_FILE = "ttd_model.par"   // untyped: Icarus 13 cannot bind a parameter to a string-typed one
) (
    input  logic [5:0] code,
    output real        delay_ps,
    output real        gain_db
);

    localparam int BITS = 6;
    localparam int POINTS = 3;
    localparam int ENTRIES = BITS * 2 * POINTS;
    localparam real PI = 3.14159265358979323846;

    // Order of the bits from RF_IN to RF_OUT: b4 b0 b1 b2 b3 b5, four bits to a digit
    localparam logic [23:0] LINE_ORDER = 24'h4_0123_5;

    // S-parameters by entry (bit * 2 + state) * POINTS + index
    real s11_re [ENTRIES];
    real s11_im [ENTRIES];
    real s21_re [ENTRIES];
    real s21_im [ENTRIES];
    real s12_re [ENTRIES];
    real s12_im [ENTRIES];
    real s22_re [ENTRIES];
    real s22_im [ENTRIES];
    real freq_hz [POINTS];
    bit  loaded = 1'b0;

    // COMPLEX ARITHMETIC ON PAIRS OF REALS
    task automatic cmul(input real ar, input real ai, input real br, input real bi,
                                 output real r, output real i);
        r = ar * br - ai * bi;
        i = ar * bi + ai * br;
    endtask

    task automatic cdiv(input real ar, input real ai, input real br, input real bi,
                                 output real r, output real i);
        real d;
        d = br * br + bi * bi;
        r = (ar * br + ai * bi) / d;
        i = (ai * br - ar * bi) / d;
    endtask

    // READING THE PARAMETER FILE
    // Text written by the model bench, with the index 0, 1, 2 for f-, f0, f+:
    //     # comment lines naming the corner, revision and run (only before the header)
    //     khudel_model 1
    //     frequencies_hz F0 F1 F2
    //     BIT STATE INDEX RE11 IM11 RE21 IM21 RE12 IM12 RE22 IM22   (36 lines, any order)
    // A missing, short, garbled or repeated entry, or an S21 of zero, stops the simulation.
    initial begin : read_parameters
        integer fd, n, version, bit_index, state, index, entry, first;
        reg [8*32-1:0] tag;
        reg [8*4096-1:0] comment;
        real v [8];
        bit seen [ENTRIES];

        foreach (seen[e]) seen[e] = 1'b0;
        fd = $fopen(PARAM_FILE, "r");
        if (fd == 0)
            $fatal(1, "ttd_model: cannot open parameter file %0s", PARAM_FILE);

        // A comment line longer than the buffer leaves a remainder that fails the header check.
        first = $fgetc(fd);
        while (first == "#") begin
            n = $fgets(comment, fd);
            first = $fgetc(fd);
        end
        if (first != -1)
            n = $ungetc(first, fd);

        n = $fscanf(fd, "%s %d\n", tag, version);
        if (n != 2 || tag != "khudel_model" || version != 1)
            $fatal(1, "ttd_model: %0s does not start with 'khudel_model 1'", PARAM_FILE);
        n = $fscanf(fd, "%s %f %f %f\n", tag, freq_hz[0], freq_hz[1], freq_hz[2]);
        if (n != 4 || tag != "frequencies_hz")
            $fatal(1, "ttd_model: %0s has no line 'frequencies_hz F0 F1 F2'", PARAM_FILE);
        if (!(freq_hz[0] > 0.0 && freq_hz[0] < freq_hz[1] && freq_hz[1] < freq_hz[2]))
            $fatal(1, "ttd_model: frequencies in %0s are not rising and positive", PARAM_FILE);
        for (int line = 0; line < ENTRIES; line++) begin
            n = $fscanf(fd, "%d %d %d %f %f %f %f %f %f %f %f\n", bit_index, state, index,
                        v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7]);
            if (n != 11)
                $fatal(1, "ttd_model: entry %0d of %0s is missing or garbled", line + 1,
                       PARAM_FILE);
            if (bit_index < 0 || bit_index >= BITS || state < 0 || state > 1 ||
                index < 0 || index >= POINTS)
                $fatal(1, "ttd_model: entry %0d of %0s names bit %0d state %0d index %0d",
                       line + 1, PARAM_FILE, bit_index, state, index);
            foreach (v[k])
                if (v[k] != v[k] || v[k] > 1.0e3 || v[k] < -1.0e3)
                    $fatal(1, "ttd_model: entry %0d of %0s holds a value out of range",
                           line + 1, PARAM_FILE);
            entry = (bit_index * 2 + state) * POINTS + index;
            if (seen[entry])
                $fatal(1, "ttd_model: bit %0d state %0d index %0d repeats in %0s",
                       bit_index, state, index, PARAM_FILE);
            if (v[2] == 0.0 && v[3] == 0.0)
                $fatal(1, "ttd_model: bit %0d state %0d index %0d has S21 = 0", bit_index,
                       state, index);
            seen[entry] = 1'b1;
            s11_re[entry] = v[0];  s11_im[entry] = v[1];
            s21_re[entry] = v[2];  s21_im[entry] = v[3];
            s12_re[entry] = v[4];  s12_im[entry] = v[5];
            s22_re[entry] = v[6];  s22_im[entry] = v[7];
        end
        n = $fscanf(fd, "%s", tag);
        if (n == 1)
            $fatal(1, "ttd_model: %0s has more than %0d entries", PARAM_FILE, ENTRIES);
        $fclose(fd);
        loaded = 1'b1;
    end

    // S21 OF THE LINE AT ONE FREQUENCY
    // Scattering transfer matrices, [b1 a1]' = T [a2 b2]', multiply in line order from RF_IN:
    //     T = (1 / S21) [ -det S  S11 ; -S22  1 ],   and S21 of the cascade = 1 / T22
    task automatic line_s21(input logic [5:0] c, input int index, output real re, output real im);
        real t11r, t11i, t12r, t12i, t21r, t21i, t22r, t22i;   // cascade so far
        real u11r, u11i, u12r, u12i, u21r, u21i, u22r, u22i;   // this bit
        real n11r, n11i, n12r, n12i, n21r, n21i, n22r, n22i;   // product
        real pr, pi, qr, qi, detr, deti;
        int b, e;

        t11r = 1.0;  t11i = 0.0;  t12r = 0.0;  t12i = 0.0;
        t21r = 0.0;  t21i = 0.0;  t22r = 1.0;  t22i = 0.0;
        for (int k = 0; k < BITS; k++) begin
            b = LINE_ORDER[20 - 4 * k +: 4];
            e = (b * 2 + c[b]) * POINTS + index;
            // det S = S11 S22 - S21 S12
            cmul(s11_re[e], s11_im[e], s22_re[e], s22_im[e], pr, pi);
            cmul(s21_re[e], s21_im[e], s12_re[e], s12_im[e], qr, qi);
            detr = pr - qr;
            deti = pi - qi;
            cdiv(-detr, -deti, s21_re[e], s21_im[e], u11r, u11i);
            cdiv(s11_re[e], s11_im[e], s21_re[e], s21_im[e], u12r, u12i);
            cdiv(-s22_re[e], -s22_im[e], s21_re[e], s21_im[e], u21r, u21i);
            cdiv(1.0, 0.0, s21_re[e], s21_im[e], u22r, u22i);
            // N = T . U
            cmul(t11r, t11i, u11r, u11i, pr, pi);  cmul(t12r, t12i, u21r, u21i, qr, qi);
            n11r = pr + qr;  n11i = pi + qi;
            cmul(t11r, t11i, u12r, u12i, pr, pi);  cmul(t12r, t12i, u22r, u22i, qr, qi);
            n12r = pr + qr;  n12i = pi + qi;
            cmul(t21r, t21i, u11r, u11i, pr, pi);  cmul(t22r, t22i, u21r, u21i, qr, qi);
            n21r = pr + qr;  n21i = pi + qi;
            cmul(t21r, t21i, u12r, u12i, pr, pi);  cmul(t22r, t22i, u22r, u22i, qr, qi);
            n22r = pr + qr;  n22i = pi + qi;
            t11r = n11r;  t11i = n11i;  t12r = n12r;  t12i = n12i;
            t21r = n21r;  t21i = n21i;  t22r = n22r;  t22i = n22i;
        end
        cdiv(1.0, 0.0, t22r, t22i, re, im);
    endtask

    // DELAY AND GAIN OF THE SELECTED CODE
    always @(code or loaded) begin : evaluate
        real lo_re, lo_im, mid_re, mid_im, hi_re, hi_im, dr, di;
        if (!loaded || $isunknown(code)) begin
            delay_ps = 0.0 / 0.0;    // not a number until the file is read and the code known
            gain_db = 0.0 / 0.0;
        end else begin
            line_s21(code, 0, lo_re, lo_im);
            line_s21(code, 1, mid_re, mid_im);
            line_s21(code, 2, hi_re, hi_im);
            // group delay -d(arg S21)/d(omega) over f+ - f-, from arg(S21(f+) conj S21(f-)),
            // which does not wrap below 10 ns
            cmul(hi_re, hi_im, lo_re, -lo_im, dr, di);
            delay_ps = -$atan2(di, dr) / (2.0 * PI * (freq_hz[2] - freq_hz[0])) * 1.0e12;
            gain_db = 10.0 * $log10(mid_re * mid_re + mid_im * mid_im);
        end
    end

endmodule
