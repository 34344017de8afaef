# command_bench.tcl -- procs shared by the command benches (noise.tcl, stability.tcl): they
# write decks into SIGNOFF_DIR, run ngspice -b there and read figures from the logs.
# A failure prints "<bench>: error: ..." on stderr and exits 1, so signoff sees the run fail.

set ::bench_name [file tail [info script]]

proc fail {msg} {
    puts stderr "$::bench_name: error: $msg"
    exit 1
}

proc env_var {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run through signoff sim)"
    }
    return $::env($name)
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc read_file {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Run ngspice -b on a deck in the run folder; a non-zero exit, any error line or a KLU
# solver fails. ngspice exits 1 after reloading a raw file whose vector names hold spaces
# (the kit resistor's sub-sources), so the table deck is judged by its output file instead.
proc run_ngspice {dir deck {check_status 1}} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} msg] && $check_status} {
        fail "ngspice failed on $deck: $msg (log $dir/$log)"
    }
    set text [read_file [file join $dir $log]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|simulation interrupted|singular matrix|timestep too small|failed to load} $line]} {
            fail "ngspice reports \"[string trim $line]\" in $dir/$log"
        }
    }
    if {[regexp {KLU} $text]} {
        fail "$dir/$log: KLU in use; .noise needs the sparse solver"
    }
    return $text
}

# The last "name = number" that a log prints for name; missing is an error.
proc figure {text name where} {
    set found ""
    foreach line [split $text \n] {
        # the number alone: ngspice's notes on stderr can land on the same line
        if {[regexp "^\\s*[string map {( \\( ) \\)} $name]\\s*=\\s*(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)" $line -> v]} {
            set found $v
        }
    }
    if {$found eq "" || ![string is double -strict $found]} {
        fail "no figure $name in $where"
    }
    return $found
}

# A SPICE number with an SI suffix (38.3u, 2p, 1e-6).
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?} $text -> mant suf]} {
        fail "not a SPICE number: $text"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set s [string tolower $suf]
    return [expr {$s eq "" ? double($mant) : $mant * [dict get $scale $s]}]
}


# Supplies, IREF and the column's DC controls of the AC benches (ports as in the macro). The 16 cells are held
# written to 1 through their word lines (WE, D and every WL high): an operating point cannot
# hold a latch's state from .nodeset, which gmin stepping drops.
set ::supplies {
* SUPPLIES
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* IREF, 2 uA from a PMOS mirror on VDDA; VREF carries the reference diode's own current
IREFB irg 0 2u
VREF vdda vref 0
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0

* WEIGHTS: every cell written to 1 and held by its word line
VWL wl 0 {vdig}
VD d 0 {vdig}
VWE we 0 {vdig}
VPD pd 0 0
VASSIST assist 0 0
}
set ::column {xcol sumc dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ped
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column}
set ::loads {
* LOADS: estimates of the runs between blocks (the column's own wiring is in its extraction)
* and the comparator's input
CW_SUM sum vssa 22f
CW_VOUT vout vssa 15f
CW_VBN vbn vssa 15f
CW_VCASU vcasu vssa 5f
CW_VCM vcm vssa 30f
CW_IBO ibo vssa 10f
CCMP vout vssa 65f
}


# Control lines that set the integrating operating point: with RST high IDC learns the
# branches' current (twice, the second time with SUM at VCM as while integrating); then RST
# goes low and IDC is trimmed until VOUT sits 0.1 V above VCM across RDC.
# Needs VRST, IDC (ideal, into SUM), RDC across Cf (1 GOhm in noise.tcl, 10 MOhm in
# stability.tcl) and VBR in series with the column's SUM pin.
set ::integrating_op {
set numdgt=12
* straight to gmin stepping: the bisection's trial points put VOUT on a rail, and a direct
* Newton start there warned of a singular matrix at a unit's cascode node (ss_cold, 85 C)
option noopiter
* branch current with the loop closed by the reset switch; then again with IDC carrying it,
* so that the switch carries none and SUM sits at VCM as it does while integrating
op
let idcn = i(vbr)
alter idc dc = idcn
op
* integrating: IDC cancels the branches, less what puts VOUT at VCM + 0.1 V. A first guess
* from the branch current alone leaves out whatever else flows into SUM (0.22 nA at tt and
* 85 C, 0.22 V across 1 GOhm), which put VOUT 0.2 V low or on a rail; so IDC is bisected
* within 50 nA of it, VOUT falling as IDC rises. Each op is a new plot, so the bracket is
* carried in variables.
let idcn = i(vbr) - (0.1 + v(vcm) - v(sum)) / @rdc[resistance]
let idc_lo = idcn - 50e-9
let idc_hi = idcn + 50e-9
set idc_lo = "$&idc_lo"
set idc_hi = "$&idc_hi"
alter vrst dc = 0
repeat 24
  let idcn = ($idc_lo + $idc_hi) / 2
  set idc_mid = "$&idcn"
  alter idc dc = $idc_mid
  op
  if v(vout) gt 0.1 + v(vcm)
    set idc_lo = $idc_mid
  else
    set idc_hi = $idc_mid
  end
end
let idcn = ($idc_lo + $idc_hi) / 2
set idc_mid = "$&idcn"
alter idc dc = $idc_mid
op
}
