// BETSI value file reader

`timescale 1ns / 1ps

module betsi_value_file #(
    parameter string PLUSARG = "params",
    parameter        NAMES   = ""
) (
    output logic loaded
);

  localparam int MOST = 32;

  string names[MOST];
  real   values[MOST];
  bit    given[MOST];
  int    count;
  string path;

  // split the name list at spaces
  function automatic void split_names();
    string list = NAMES;
    int start = 0;
    count = 0;
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list[i] == " ") begin
        if (i > start) begin
          names[count] = list.substr(start, i - 1);
          count++;
        end
        start = i + 1;
      end
  endfunction

  function automatic int find(input string name);
    for (int i = 0; i < count; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  // drop a comment and surrounding blanks
  function automatic string strip(input string line);
    int last;
    last = line.len() - 1;
    for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") last = i - 1;
    while (last >= 0 && (line[last] == " " || line[last] == "\t" || line[last] == "\n" ||
                         line[last] == "\r"))
      last--;
    if (last < 0) return "";
    return line.substr(0, last);
  endfunction

  // Read lines through a vector, which every Icarus release accepts for $fgets.
  localparam int LONGEST = 512;
  logic [8*LONGEST-1:0] buffer;

  initial begin
    int    file, fields, index, line_number, errors, length;
    string line, name, extra;
    real   value;

    loaded = 1'b0;
    errors = 0;
    split_names();
    if (!$value$plusargs({PLUSARG, "=%s"}, path)) $fatal(1, "no +%s=FILE given", PLUSARG);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);

    // read one name and value a line
    line_number = 0;
    length = $fgets(buffer, file);
    while (length > 0) begin
      line_number++;
      line = string'(buffer);
      if (line.len() >= LONGEST - 1 && line[line.len()-1] != "\n") begin
        $display("ERROR: %s:%0d: line longer than %0d characters", path, line_number, LONGEST - 2);
        errors++;
      end
      line = strip(line);
      if (line.len() > 0) begin
        fields = $sscanf(line, "%s %f %s", name, value, extra);
        index  = find(name);
        if (fields != 2) begin
          $display("ERROR: %s:%0d: expected a name and a number, found '%s'", path, line_number,
                   line);
          errors++;
        end else if (index < 0) begin
          $display("ERROR: %s:%0d: unknown name %s", path, line_number, name);
          errors++;
        end else if (given[index]) begin
          $display("ERROR: %s:%0d: %s given twice", path, line_number, name);
          errors++;
        end else if (!(value - value == 0.0)) begin
          $display("ERROR: %s:%0d: %s is not a finite number", path, line_number, name);
          errors++;
        end else begin
          values[index] = value;
          given[index]  = 1'b1;
        end
      end
      length = $fgets(buffer, file);
    end
    $fclose(file);

    // insist on every name
    for (int i = 0; i < count; i++)
      if (!given[i]) begin
        $display("ERROR: %s: %s is missing", path, names[i]);
        errors++;
      end
    if (errors != 0) $fatal(1, "%s is not a valid value file", path);
    $display("read %0d values from %s", count, path);
    loaded = 1'b1;
  end

endmodule
