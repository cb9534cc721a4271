// python3 -m kite.fitter --sv -
package kite_table_pkg;

  localparam int SEGMENT_COUNT = 16;

  // SEGMENT TABLE
  function automatic logic [7:0] segment_start(input logic [3:0] segment);
    case (segment)
      4'd0: return 8'd0;
      4'd1: return 8'd16;
      4'd2: return 8'd32;
      4'd3: return 8'd48;
      4'd4: return 8'd64;
      4'd5: return 8'd80;
      4'd6: return 8'd96;
      4'd7: return 8'd112;
      4'd8: return 8'd128;
      4'd9: return 8'd144;
      4'd10: return 8'd160;
      4'd11: return 8'd176;
      4'd12: return 8'd192;
      4'd13: return 8'd208;
      4'd14: return 8'd224;
      4'd15: return 8'd240;
      default: return 8'd0;
    endcase
  endfunction

  function automatic logic [15:0] segment_offset(input logic [3:0] segment);  // 1/64 LSB
    case (segment)
      4'd0: return 16'd0;
      4'd1: return 16'd1218;
      4'd2: return 16'd2822;
      4'd3: return 16'd4814;
      4'd4: return 16'd7193;
      4'd5: return 16'd9959;
      4'd6: return 16'd13113;
      4'd7: return 16'd16653;
      4'd8: return 16'd20581;
      4'd9: return 16'd24895;
      4'd10: return 16'd29597;
      4'd11: return 16'd34686;
      4'd12: return 16'd40162;
      4'd13: return 16'd46026;
      4'd14: return 16'd52276;
      4'd15: return 16'd58914;
      default: return 16'd0;
    endcase
  endfunction

  function automatic logic [15:0] segment_step(input logic [3:0] segment);  // 1/64 LSB a code
    case (segment)
      4'd0: return 16'd76;
      4'd1: return 16'd100;
      4'd2: return 16'd124;
      4'd3: return 16'd149;
      4'd4: return 16'd173;
      4'd5: return 16'd197;
      4'd6: return 16'd221;
      4'd7: return 16'd245;
      4'd8: return 16'd270;
      4'd9: return 16'd294;
      4'd10: return 16'd318;
      4'd11: return 16'd342;
      4'd12: return 16'd366;
      4'd13: return 16'd391;
      4'd14: return 16'd415;
      4'd15: return 16'd439;
      default: return 16'd0;
    endcase
  endfunction

endpackage
