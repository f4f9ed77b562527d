int    stimulus, response, lines;
string stimulus_path, response_path;

task automatic open_files;
  if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
    $fatal(1, "give +stimulus= and +response=");
  stimulus = $fopen(stimulus_path, "r");
  response = $fopen(response_path, "w");
  if (stimulus == 0 || response == 0)
    $fatal(1, "cannot open the stimulus or response file");
  lines = 0;
endtask

task automatic write_response(string text);
  $fdisplay(response, "%s", text);
  lines++;
endtask

// the summary line starts with the line count, and a testbench adds its own figures after it
task automatic close_files(string figures = "");
  $fclose(stimulus);
  $fclose(response);
  $display("lines %0d%s", lines, figures);
  $finish;
endtask
