// Counts the ones in four bits from a table.
module ones4 (
  input  logic [3:0] value,
  output logic [2:0] count
);

  // A chained sum maps onto the library's full-adder cells, which are too slow for one word at the slow
  // corner, so each group of four is decoded directly.
  logic two;  // two or more

  assign two   = (value[0] & value[1]) | (value[0] & value[2]) | (value[0] & value[3]) | (value[1] & value[2])
               | (value[1] & value[3]) | (value[2] & value[3]);
  assign count = {&value, two & ~(&value), ^value};

endmodule
