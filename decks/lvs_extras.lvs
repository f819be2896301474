# ----------------------------------------------------------------------
#  lvs_extras.lvs          Storage, pins, floating gates and taps
# ----------------------------------------------------------------------

# One cell a run. The kit's deck is included unchanged and reads these
# globals; its exit status says nothing, so success and the netlists are
# judged here.
$input          = $gds
$topcell        = $cell
$schematic      = $cdl
$report         = $lvsdb
$target_netlist = $extracted
$log            = $kit_log
$run_mode       = 'flat'

# %include $(env('PDK_ROOT'))/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs

load File.join(File.dirname(File.expand_path(__FILE__)), 'lib', 'deck.rb')
load File.join(File.dirname(File.expand_path(__FILE__)), 'lib', 'conduction.rb')

RULES = {
  'LVSX.lvs'      => 'the layout matches its CDL',
  'LVSX.pin'      => "each CDL pin's label sits on its partner net; storage labels on theirs; no other label",
  'LVSX.hold'     => 'at every clock combination each gate-loaded inner net is driven or held',
  'LVSX.feedback' => 'each storage node is held at its hold level, named and found alike; no cut drain',
  'LVSX.float'    => 'no gate on a net without source or drain that is not a port',
  'LVSX.tap'      => 'every NWell has an ntap to VDD and the substrate a ptap to VSS',
  'LVSX.role'     => "each loop is switched by its own clock's chain; each data pin reaches a storage node"
}.freeze

# ----------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------

results = Orthocheck::Results.new('lvs_extras', $results, $rdb, 'decks/lvs_extras.lvs')
RULES.each { |name, text| results.rule(name, text) }
results.cell($cell, $gds)

roles = Orthocheck::Roles.new($roles).for_cell($cell)
schematic_circuit = schematic.circuit_by_name($cell.upcase) || schematic.circuit_by_name($cell)
layout_circuit = netlist.circuit_by_name($cell)
box = source.cell_obj.bbox

# ----------------------------------------------------------------------
#  Rules
# ----------------------------------------------------------------------

# The kit's simplification drops a circuit without devices, such as a
# filler's, on both sides. Without a match only matched net pairs are
# taken, and named storage nodes and roles are not judged.
unless success
  results.finding('LVSX.lvs', $cell, box, "the layout does not match #{File.basename($cdl)}; " \
                                          'named storage nodes and roles are not judged')
end
if layout_circuit && schematic_circuit
  ports = Orthocheck.subcircuit_pins($cdl, $cell)
  check = Orthocheck::LvsExtras.new($cell, layout_circuit, schematic_circuit, ports, lvs_data.xref, success,
                                    roles, results, box)
  check.pins
  check.taps(nwell_drw.data, ntap.data)
  check.conduction
elsif success && (layout_circuit || schematic_circuit)
  raise Orthocheck::DeckError, "#{$cell}: LVS matched, but only one side holds a circuit"
end
results.finish
