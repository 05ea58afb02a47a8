// ==============================================================================
// stage_tb.sv    model stage residue at listed input points
// ==============================================================================

module stage_tb;

    stage_model stage ();

    string parameters;
    string points;
    string output_path;
    int    input_file;
    int    output_file;
    int    count;
    real   vi;
    int    d;

    initial begin
        if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("points=%s", points)
                || !$value$plusargs("out=%s", output_path)) begin
            $display("stage_tb: +parameters, +points and +out are needed");
            $fatal(1);
        end
        stage.load(parameters, 1);
        input_file = $fopen(points, "r");
        output_file = $fopen(output_path, "w");
        if (input_file == 0 || output_file == 0) begin
            $display("stage_tb: cannot open %s or %s", points, output_path);
            $fatal(1);
        end

        // The amplify phase starts from the outputs shorted while sampling
        while ($fscanf(input_file, "%f", vi) == 1) begin
            d = stage.decide(vi, 1'b0);
            $fdisplay(output_file, "%.9f %0d %.9f", vi, d, stage.settled(vi, d, 0.0));
        end
        $fclose(input_file);
        $fclose(output_file);
        $finish;
    end

endmodule
