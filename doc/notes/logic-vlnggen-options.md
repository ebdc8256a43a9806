# vlnggen and Verilator options

`ngspice vlnggen --top-module zintap_cosim rtl/*.sv` failed: ngspice took `--top-module` as its own option, and Verilator then found no top module. With only .sv sources the script also found no .v name, so it wrote the library as `.so` in `_obj_dir`.

The build runs `ngspice -- vlnggen --top-module zintap_cosim rtl/*.sv`, where `--` ends the ngspice options, and renames `.so` to `zintap_cosim.so`. It then checks that `_obj_dir/inputs.h` and `outputs.h` hold only din[26:0] and dout[23:0].

Run: `bash bench/logic/build_cosim.sh`.
