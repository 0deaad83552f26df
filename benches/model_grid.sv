// ------------------------------------------------------------------------------
// model_grid.sv    klareg model at the points of a grid file
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module model_grid;

    real        vin;
    real        iload;
    real        temp;
    logic [3:0] path;
    real        vout;
    real        vref;
    real        tap;
    real        atest_v;
    real        atest_i;

    // The model bench writes the fitted parameters into this file, one
    // override a line.
    klareg_model #(
`include "klareg_model_params.svh"
    ) dut (
        .vin    (vin),
        .iload  (iload),
        .temp   (temp),
        .path   (path),
        .vout   (vout),
        .vref   (vref),
        .tap    (tap),
        .atest_v(atest_v),
        .atest_i(atest_i)
    );

    string grid_name;
    string out_name;
    integer grid;
    integer out;
    integer count;
    integer points;

    initial begin
        if (!$value$plusargs("grid=%s", grid_name)) grid_name = "grid.txt";
        if (!$value$plusargs("out=%s", out_name))   out_name  = "model.txt";
        grid = $fopen(grid_name, "r");
        if (grid == 0) $fatal(1, "no grid file %s", grid_name);
        out = $fopen(out_name, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_name);

        // grid points
        path   = 4'b0000;
        points = 0;
        while (!$feof(grid)) begin
            count = $fscanf(grid, " %f %f %f ", temp, vin, iload);
            if (count == 3) begin
                #1;
                $fdisplay(out, "point %0.1f %0.2f %0.6g", temp, vin, iload);
                $fdisplay(out, "vout = %.9e", vout);
                $fdisplay(out, "vref = %.9e", vref);
                $fdisplay(out, "tap = %.9e", tap);
                points = points + 1;
            end else if (count != -1) begin
                $fatal(1, "unreadable line %0d of %s", points + 1, grid_name);
            end
        end

        // test pad at 27 C, VIN 2.5 V, no load
        temp  = 27.0;
        vin   = 2.5;
        iload = 0.0;
        for (int select = 0; select < 5; select++) begin
            path = select == 0 ? 4'b0000 : 4'b0001 << (select - 1);
            #1;
            $fdisplay(out, "pad %b", path);
            $fdisplay(out, "atest_v = %.9e", atest_v);
            $fdisplay(out, "atest_i = %.9e", atest_i);
        end

        $fdisplay(out, "points = %0d", points);
        $fclose(out);
        $fclose(grid);
        $finish;
    end

endmodule
