# Synthesis of the gated logic, ptd_seq and ptd_search, to sg13g2 cells: yosys -c syn/synth.tcl
# Each module gets a yosys of its own: a second read_slang in one session
# reordered the ports of the second module.
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
  error "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $liberty]} {
  error "cannot read $liberty"
}

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir build/syn

if {![info exists ::env(PTD_SYN_TOP)]} {
  foreach top {ptd_seq ptd_search} {
    set ::env(PTD_SYN_TOP) $top
    exec yosys -q -l build/syn/$top.log -c [info script] >@ stdout 2>@ stderr
  }
} else {
  set top $::env(PTD_SYN_TOP)
  read_liberty -lib $liberty
  read_slang -D SYNTHESIS rtl/$top.sv
  hierarchy -check -top $top

  # port order of the RTL header, for the SPICE netlist
  tee -q -o build/syn/$top.ports portlist $top

  # -nofsm keeps the state registers as written: Yosys' one-hot recoding made
  # ptd_seq's three state flops eight
  synth -top $top -flatten -nofsm

  # flops and latches first, then the logic around them
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge

  # constants from tie cells, plain wires through buffers, so the netlist is cells only
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  splitnets
  insbuf -buf sg13g2_buf_1 A X
  opt_clean -purge

  # anything left that is not a kit cell stops the build
  select -assert-none t:\$*
  check -assert -noinit
  tee -o build/syn/$top.stat stat -liberty $liberty

  write_verilog -noattr -noexpr -nohex -nodec build/syn/$top.v
}
