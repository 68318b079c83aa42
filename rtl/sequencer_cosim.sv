// d_cosim wrapper: vlnggen reorders ports, so every signal rides in one input and one output vector
module sequencer_cosim (
    input  logic [6:0]  ports_in,
    output logic [23:0] ports_out
);

  sequencer core (
      .clk        (ports_in[0]),
      .rst_n      (ports_in[1]),
      .row        (ports_in[2]),
      .force_conv (ports_in[3]),
      .q          (ports_in[4]),
      .rise       (ports_in[5]),
      .fall       (ports_in[6]),
      .shr        (ports_out[0]),
      .shs        (ports_out[1]),
      .det_en_r   (ports_out[2]),
      .det_en_s   (ports_out[3]),
      .az         (ports_out[4]),
      .thp        (ports_out[5]),
      .thn        (ports_out[6]),
      .sr         (ports_out[7]),
      .sf         (ports_out[8]),
      .pd_n       (ports_out[9]),
      .run        (ports_out[10]),
      .rst        (ports_out[11]),
      .code       (ports_out[21:12]),
      .valid      (ports_out[22]),
      .repeat_flag(ports_out[23])
  );

endmodule
