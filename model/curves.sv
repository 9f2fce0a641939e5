// model curves against supply

`timescale 1ns / 1ps

module model_curves;

  real vdd = 1.08;
  logic [15:0] q;
  logic ra, wa, ready;

  wattsi_model #(.CORNER("tt")) tt (.Q(q), .RA(ra), .WA(wa), .READY(ready), .A(4'd0), .D(16'd0),
      .RR(1'b0), .WR(1'b0), .PD(1'b1), .CLK(1'b0), .VDD(vdd));
  wattsi_model #(.CORNER("ss")) ss (.Q(), .RA(), .WA(), .READY(), .A(4'd0), .D(16'd0),
      .RR(1'b0), .WR(1'b0), .PD(1'b1), .CLK(1'b0), .VDD(vdd));
  wattsi_model #(.CORNER("ff")) ff (.Q(), .RA(), .WA(), .READY(), .A(4'd0), .D(16'd0),
      .RR(1'b0), .WR(1'b0), .PD(1'b1), .CLK(1'b0), .VDD(vdd));
  wattsi_model #(.CORNER("sf")) sf (.Q(), .RA(), .WA(), .READY(), .A(4'd0), .D(16'd0),
      .RR(1'b0), .WR(1'b0), .PD(1'b1), .CLK(1'b0), .VDD(vdd));
  wattsi_model #(.CORNER("fs")) fs (.Q(), .RA(), .WA(), .READY(), .A(4'd0), .D(16'd0),
      .RR(1'b0), .WR(1'b0), .PD(1'b1), .CLK(1'b0), .VDD(vdd));

  // one row: read access and write time at every corner, ns
  task automatic row(input real supply);
    vdd = supply;
    #1;
    $display("%.2f  %6.3f %6.3f %6.3f %6.3f %6.3f  %6.3f %6.3f %6.3f %6.3f %6.3f", vdd,
             tt.t_read_access(vdd), ss.t_read_access(vdd), ff.t_read_access(vdd),
             sf.t_read_access(vdd), fs.t_read_access(vdd), tt.t_write(vdd), ss.t_write(vdd),
             ff.t_write(vdd), sf.t_write(vdd), fs.t_write(vdd));
  endtask

  // every 0.05 V, with 1.08 V and 1.32 V; each corner at its own temperature
  initial begin
    $display("# wattsi read access (RR+ to RA+) and write time (WR+ to WA+) in ns, from the timed model");
    $display("# with the default fit (model/wattsi_fit.svh); written by model/curves.sv, make model-curves");
    $display("# vdd_v read_tt read_ss read_ff read_sf read_fs  write_tt write_ss write_ff write_sf write_fs");
    for (int step = 0; step <= 11; step++) begin
      row(0.75 + 0.05 * step);
      if (step == 6) row(1.08);
    end
    row(1.32);
    $finish;
  end

endmodule
