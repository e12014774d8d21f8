// uttile_block: nine latches (one uttile_tg_lat, then eight uttile_idice_lat) and one uttile_idice_dff between the eighth and the ninth, chained through kit gates, and the three clock drivers, to prove that the row cells route

module uttile_block (clock, enable, data_in, data_out, clock_out);
  input clock;
  input enable;
  input data_in;
  output data_out;
  output clock_out;

  wire latch_clock0, latch_out0, nand_out0;
  wire latch_clock1, latch_out1, nand_out1;
  wire latch_clock2, latch_out2, nand_out2;
  wire latch_clock3, latch_out3, nand_out3;
  wire latch_clock4, latch_out4, nand_out4;
  wire latch_clock5, latch_out5, nand_out5;
  wire latch_clock6, latch_out6, nand_out6;
  wire latch_clock7, latch_out7, nand_out7;
  wire latch_clock8, latch_out8, nand_out8;
  wire flop_clock, flop_in;
  wire latch_in1, latch_in2, latch_in3, latch_in4, latch_in5, latch_in6, latch_in7, latch_in8;

  sg13g2_buf_1 clock_buffer0 (.A(clock), .X(latch_clock0));
  uttile_tg_lat latch0 (.D(data_in), .CLK(latch_clock0), .Q(latch_out0));
  sg13g2_nand2_1 gate_nand0 (.A(latch_out0), .B(enable), .Y(nand_out0));
  sg13g2_inv_1 gate_inv0 (.A(nand_out0), .Y(latch_in1));

  sg13g2_buf_1 clock_buffer1 (.A(clock), .X(latch_clock1));
  uttile_idice_lat latch1 (.D(latch_in1), .CLK(latch_clock1), .Q(latch_out1));
  sg13g2_nand2_1 gate_nand1 (.A(latch_out1), .B(enable), .Y(nand_out1));
  sg13g2_inv_1 gate_inv1 (.A(nand_out1), .Y(latch_in2));

  sg13g2_buf_1 clock_buffer2 (.A(clock), .X(latch_clock2));
  uttile_idice_lat latch2 (.D(latch_in2), .CLK(latch_clock2), .Q(latch_out2));
  sg13g2_nand2_1 gate_nand2 (.A(latch_out2), .B(enable), .Y(nand_out2));
  sg13g2_inv_1 gate_inv2 (.A(nand_out2), .Y(latch_in3));

  sg13g2_buf_1 clock_buffer3 (.A(clock), .X(latch_clock3));
  uttile_idice_lat latch3 (.D(latch_in3), .CLK(latch_clock3), .Q(latch_out3));
  sg13g2_nand2_1 gate_nand3 (.A(latch_out3), .B(enable), .Y(nand_out3));
  sg13g2_inv_1 gate_inv3 (.A(nand_out3), .Y(latch_in4));

  sg13g2_buf_1 clock_buffer4 (.A(clock), .X(latch_clock4));
  uttile_idice_lat latch4 (.D(latch_in4), .CLK(latch_clock4), .Q(latch_out4));
  sg13g2_nand2_1 gate_nand4 (.A(latch_out4), .B(enable), .Y(nand_out4));
  sg13g2_inv_1 gate_inv4 (.A(nand_out4), .Y(latch_in5));

  sg13g2_buf_1 clock_buffer5 (.A(clock), .X(latch_clock5));
  uttile_idice_lat latch5 (.D(latch_in5), .CLK(latch_clock5), .Q(latch_out5));
  sg13g2_nand2_1 gate_nand5 (.A(latch_out5), .B(enable), .Y(nand_out5));
  sg13g2_inv_1 gate_inv5 (.A(nand_out5), .Y(latch_in6));

  sg13g2_buf_1 clock_buffer6 (.A(clock), .X(latch_clock6));
  uttile_idice_lat latch6 (.D(latch_in6), .CLK(latch_clock6), .Q(latch_out6));
  sg13g2_nand2_1 gate_nand6 (.A(latch_out6), .B(enable), .Y(nand_out6));
  sg13g2_inv_1 gate_inv6 (.A(nand_out6), .Y(latch_in7));

  sg13g2_buf_1 clock_buffer7 (.A(clock), .X(latch_clock7));
  uttile_idice_lat latch7 (.D(latch_in7), .CLK(latch_clock7), .Q(latch_out7));
  sg13g2_nand2_1 gate_nand7 (.A(latch_out7), .B(enable), .Y(nand_out7));
  sg13g2_inv_1 gate_inv7 (.A(nand_out7), .Y(flop_in));

  sg13g2_buf_1 clock_buffer8 (.A(clock), .X(latch_clock8));
  uttile_idice_lat latch8 (.D(latch_in8), .CLK(latch_clock8), .Q(latch_out8));
  sg13g2_nand2_1 gate_nand8 (.A(latch_out8), .B(enable), .Y(nand_out8));
  sg13g2_inv_1 gate_inv8 (.A(nand_out8), .Y(data_out));

  sg13g2_buf_1 clock_buffer9 (.A(clock), .X(flop_clock));
  uttile_idice_dff flop0 (.D(flop_in), .CLK(flop_clock), .Q(latch_in8));

  // Each driver takes the clock, and a kit gate or the port clock_out loads each of its outputs.
  wire driver_bar1, driver_bar2, driver_clock1, driver_clock2, driver_clock4;
  uttile_clkdrv_1 driver1 (.CK(clock), .CLK(driver_clock1), .CLKB(driver_bar1));
  uttile_clkdrv_2 driver2 (.CK(clock), .CLK(driver_clock2), .CLKB(driver_bar2));
  uttile_clkdrv_4 driver4 (.CK(clock), .CLK(driver_clock4), .CLKB(clock_out));
  sg13g2_nand2_1 driver_load1 (.A(driver_clock1), .B(driver_bar1), .Y());
  sg13g2_nand2_1 driver_load2 (.A(driver_clock2), .B(driver_bar2), .Y());
  sg13g2_inv_1 driver_load4 (.A(driver_clock4), .Y());

endmodule
