// cocpam stream player
`timescale 1ps / 1fs

module cocpam_stream;

    localparam real STEP_S = 1.0e-12;

    logic msb = 1'b0;
    logic lsb = 1'b0;
    logic pd = 1'b0;
    logic [3:0] msb_code = 4'd8;
    logic [3:0] lsb_code = 4'd8;
    real vd, ivcc;

    bit msb_bits [$];
    bit lsb_bits [$];
    real ui;
    int ui_steps;
    int out_file;
    real charge = 0.0;

    cocpam #(.STEP_S(STEP_S)) model (
        .msb(msb), .lsb(lsb), .pd(pd), .msb_code(msb_code), .lsb_code(lsb_code), .vd(vd), .ivcc(ivcc)
    );

    // Read one line per UI of two bits, msb then lsb
    task automatic read_bits(input string path);
        string line, extra;
        int file, fields, row, msb_bit, lsb_bit;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cocpam_stream: cannot open bit file %s", path);
        row = 0;
        while ($fgets(line, file) > 0) begin
            row++;
            fields = $sscanf(line, "%d %d %s", msb_bit, lsb_bit, extra);
            if (fields <= 0) continue;
            if (fields == 3) $fatal(1, "cocpam_stream: %s line %0d carries %s after two bits", path, row, extra);
            if (fields != 2 || msb_bit < 0 || msb_bit > 1 || lsb_bit < 0 || lsb_bit > 1)
                $fatal(1, "cocpam_stream: %s line %0d is not two bits", path, row);
            msb_bits.push_back(msb_bit[0]);
            lsb_bits.push_back(lsb_bit[0]);
        end
        $fclose(file);
        if (msb_bits.size() == 0) $fatal(1, "cocpam_stream: %s holds no bits", path);
    endtask

    function automatic logic [3:0] code_of(input string name);
        int code;
        if (!$value$plusargs({name, "=%d"}, code)) $fatal(1, "cocpam_stream: no +%s=N given", name);
        if (code < 0 || code > 15) $fatal(1, "cocpam_stream: +%s=%0d is not a code 0 to 15", name, code);
        return code[3:0];
    endfunction

    initial begin
        string bits_path, out_path;

        // Read the plusargs and the bits
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "cocpam_stream: no +bits=PATH given");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "cocpam_stream: no +out=PATH given");
        if (!$value$plusargs("ui=%f", ui)) $fatal(1, "cocpam_stream: no +ui=SECONDS given");
        ui_steps = $rtoi(ui / STEP_S + 0.5);
        if (ui_steps < 10 || ui_steps > 1000000 || ui_steps * STEP_S > ui * 1.000001 || ui_steps * STEP_S < ui * 0.999999)
            $fatal(1, "cocpam_stream: +ui=%g is not 10 to 1e6 model steps of %g s", ui, STEP_S);
        msb_code = code_of("msb_code");
        lsb_code = code_of("lsb_code");
        read_bits(bits_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cocpam_stream: cannot write %s", out_path);
        $fdisplay(out_file, "time vd");
        $display("cocpam_stream: %0d UI at %g s, codes %0d and %0d", msb_bits.size(), ui, msb_code, lsb_code);

        // Play one bit per UI, then run one more UI
        msb = msb_bits[0];
        lsb = lsb_bits[0];
        for (int index = 1; index < msb_bits.size(); index++) begin
            repeat (ui_steps) #(STEP_S * 1.0e12);
            msb = msb_bits[index];
            lsb = lsb_bits[index];
        end
        repeat (ui_steps) #(STEP_S * 1.0e12);
        $fclose(out_file);
        $display("cocpam_stream: wrote %s, mean supply current %.3f mA", out_path, charge / ($realtime * 1.0e-12) * 1.0e3);
        $finish;
    end

    // Write each model step a quarter step after it, clear of its updates
    // The model settles at half a step, and its output holds from time zero until then.
    initial begin
        #(0.75 * STEP_S * 1.0e12);
        $fdisplay(out_file, "%.6e %.9e", 0.0, vd);
        forever begin
            $fdisplay(out_file, "%.6e %.9e", $realtime * 1.0e-12 - 0.25 * STEP_S, vd);
            charge += ivcc * STEP_S;
            #(STEP_S * 1.0e12);
        end
    end

endmodule
