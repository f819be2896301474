# ----------------------------------------------------------------------
#  cells.rb                Cells with a boundary in the GDS files
# ----------------------------------------------------------------------

# The LVS-extras deck runs once a cell; this run names the cells
load File.join(File.dirname(File.expand_path(__FILE__)), 'deck.rb')

results = Orthocheck::Results.new('cells', $results, nil, 'decks/lib/cells.rb')
Orthocheck.each_cell($list, results) { |_| }
results.finish
