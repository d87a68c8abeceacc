// Boundary bench reading merge

`timescale 1ns / 1ps

module boundary_merge #(
    parameter int LAG = -1
);

    logic [14:0] ph;
    logic [7:0]  cnt;
    logic        sb;
    logic [4:0]  phase;
    logic [12:0] reading;
    int          lag;

    // Use the logic's own rule, with its own LAG unless one is given
    generate
        if (LAG < 0) begin : rule
            khogro_reading dut (.ph(ph), .cnt(cnt), .sb(sb), .phase(phase), .reading(reading));
            assign lag = dut.LAG;
        end else begin : rule
            khogro_reading #(.LAG(LAG)) dut (.ph(ph), .cnt(cnt), .sb(sb), .phase(phase), .reading(reading));
            assign lag = LAG;
        end
    endgenerate

    // Merge each line of merge_in.txt into merge_out.txt
    initial begin
        int infile, outfile, fields, lines;
        logic [14:0] ph_in;
        logic [7:0]  cnt_in;
        logic        sb_in;
        infile = $fopen("merge_in.txt", "r");
        outfile = $fopen("merge_out.txt", "w");
        if (infile == 0 || outfile == 0) begin
            $display("merge: cannot open merge_in.txt or merge_out.txt");
            $finish;
        end
        #1;
        $fdisplay(outfile, "lag %0d", lag);
        lines = 0;
        while (!$feof(infile)) begin
            fields = $fscanf(infile, "%h %h %h\n", ph_in, cnt_in, sb_in);
            if (fields == 3) begin
                ph = ph_in;
                cnt = cnt_in;
                sb = sb_in;
                #1;
                $fdisplay(outfile, "%0d %0d", phase, reading);
                lines++;
            end else if (fields != 0 && fields != -1) begin
                $fdisplay(outfile, "garbled");
            end
        end
        $fdisplay(outfile, "merged %0d", lines);
        $fclose(outfile);
        $finish;
    end

endmodule
