if {$argc != 2} {
  error "usage: yosys -p 'tcl rtl/netlist_to_spice.tcl NETLIST OUTPUT'"
}
lassign $argv netlist output
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
set wire_load 2f ;# a net of a few cells within one row

# CELLS USED AND THEIR OUTPUTS
set handle [open $netlist]
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [read $handle]]]
close $handle

yosys read_liberty -lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set outputs {}
foreach cell $used {
  foreach item [split [yosys tee -q -s result.string select -list =$cell/o:*] \n] {
    if {[string match */* $item]} {
      lappend outputs $item
    }
  }
}

# KIT PORT ORDER
# write_spice takes each cell's pins in the order of the module that it sees, so the Liberty views give way
# to stubs in the order of the kit's SPICE subcircuits, power pins included.
set pin_order [dict create]
set handle [open $kit/spice/sky130_fd_sc_hd.spice]
while {[gets $handle line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins] && $cell in $used} {
    dict set pin_order $cell [regexp -all -inline {\S+} $pins]
  }
}
close $handle

set handle [file tempfile stubs]
dict for {cell pins} $pin_order {
  puts $handle "module $cell ([join $pins {, }]);"
  foreach pin $pins {
    puts $handle "  [expr {"$cell/$pin" in $outputs ? "output" : "input"}] $pin;"
  }
  puts $handle "endmodule"
}
close $handle

# READ THE NETLIST
yosys design -reset
yosys read_verilog -lib $stubs
file delete $stubs
yosys logger -werror .
yosys read_verilog -noautowire $netlist
yosys hierarchy -check -auto-top
if {[yosys tee -q -s result.string select -list {*/p:*} {*/t:$*}] ne ""} {
  error "$netlist: not a netlist of kit cells alone"
}
set top [lsort -unique [lmap item [split [yosys tee -q -s result.string select -list A:top] \n] {
  lindex [split $item /] 0
}]]
set top [lsearch -all -inline -not -exact $top ""]
if {[llength $top] != 1} {
  error "$netlist: no single top module"
}

# SUPPLIES
yosys splitnets -ports -format _
yosys add -input VDD 1 $top
yosys add -input VSS 1 $top
yosys cd $top
foreach item [split [yosys tee -q -s result.string select -list t:sky130_fd_sc_hd__*] \n] {
  if {$item eq ""} continue
  set instance [lindex [split $item /] end]
  foreach {pin supply} $supplies {
    yosys connect -port $instance $pin $supply
  }
}
yosys cd
yosys check -assert

# An empty top makes write_spice give the design as a subcircuit.
yosys add -mod spice_deck
close [file tempfile scratch]
yosys write_spice -neg VSS -pos VDD -top spice_deck $scratch

# SUPPLIES FIRST AND WIRE LOADS
set handle [open $scratch]
set written [split [read $handle] \n]
close $handle
file delete $scratch

set heads [lsearch -all -inline -nocase -regexp $written {^\.subckt\s}]
if {[llength $heads] != 1} {
  error "$netlist: [llength $heads] modules, where one flat module is expected"
}
set ports [lrange [regexp -all -inline {\S+} [lindex $heads 0]] 2 end]
set ports [concat VDD VSS [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]]

set body {}
set nets [dict create]
foreach line $written {
  set fields [regexp -all -inline {\S+} $line]
  switch -glob -- [lindex $fields 0] {
    X* {
      set cell [lindex $fields end]
      if {![dict exists $pin_order $cell]} {
        error "$line: $cell is not a kit cell"
      }
      set pins [dict get $pin_order $cell]
      set nodes [lrange $fields 1 end-1]
      if {[llength $nodes] != [llength $pins]} {
        error "$line: [llength $nodes] nodes for the [llength $pins] pins of $cell"
      }
      foreach node $nodes pin $pins {
        set driven [expr {"$cell/$pin" in $outputs}]
        if {[string match _NC* $node]} {
          if {!$driven} {
            error "$line: input $pin of $cell is not connected"
          }
        } elseif {$node in {VDD VSS}} {
          if {$driven} {
            error "$line: output $pin of $cell is tied to $node"
          }
        } else {
          dict lappend nets [string tolower $node] $node
        }
      }
      lappend body $line
    }
    V* {
      if {[lindex $fields 1] in {VDD VSS} || [lindex $fields 2] in {VDD VSS}} {
        error "$line: a port is tied straight to a supply, where a tie cell is expected"
      }
      lappend body $line
    }
  }
}

# SPICE is case-insensitive, so two names must not differ in case alone.
foreach key [lsort [dict keys $nets]] {
  set names [lsort -unique [dict get $nets $key]]
  if {[llength $names] > 1 || $key in {vdd vss gnd 0}} {
    error "$netlist: nets [join $names {, }] clash in SPICE"
  }
  lappend body "Cw_$names $names VSS $wire_load"
}

set handle [open $output w]
puts $handle "* Generated from $netlist by rtl/netlist_to_spice.tcl (make logic). Do not edit."
puts $handle ".subckt $top $ports"
puts $handle [join $body \n]
puts $handle ".ends"
close $handle
