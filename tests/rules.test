# ----------------------------------------------------------------------
#  rules.test              Kit rule look-up
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]

set scratch [file join $root build test tcl rules]
file delete -force $scratch
file mkdir $scratch

proc rule_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------
#  Kit values
# ----------------------------------------------------------------------

test rules-1.1 {default load reads the kit's rule deck} -body {
    string match */ihp-sg13g2/*/sg13g2_tech_default.json [rules::load]
} -result 1

test rules-1.2 {contact size in um} -body {
    rules::value Cnt_a
} -result 0.16

test rules-1.3 {contact size in nm} -body {
    rules::nm Cnt_a
} -result 160

test rules-1.4 {grid in nm} -body {
    rules::nm grid
} -result 5

# ----------------------------------------------------------------------
#  Bad keys and values
# ----------------------------------------------------------------------

test rules-2.1 {missing key names the key and the file} -body {
    rules::value No_such_rule
} -returnCodes error -match glob -result "rules: key No_such_rule not in */sg13g2_tech_default.json"

# The kit itself writes LBE_h as the text "No value"
test rules-2.2 {non-numeric kit value} -body {
    rules::value LBE_h
} -returnCodes error -match glob -result "rules: key LBE_h in */sg13g2_tech_default.json is not a number (No value)"

test rules-2.3 {non-numeric value in a rule file} -setup {
    set path [rule_file word.json {{"drc_rules": {"Cnt_a": "wide"}}}]
} -body {
    rules::load -file $path
    rules::value Cnt_a
} -cleanup {
    rules::load
} -returnCodes error -result "rules: key Cnt_a in [file join $scratch word.json] is not a number (wide)"

test rules-2.4 {boolean value in a rule file} -setup {
    set path [rule_file boolean.json {{"drc_rules": {"Cnt_a": true}}}]
} -body {
    rules::load -file $path
    rules::nm Cnt_a
} -cleanup {
    rules::load
} -returnCodes error -result "rules: key Cnt_a in [file join $scratch boolean.json] is not a number (true)"

test rules-2.5 {whole nm converts} -setup {
    set path [rule_file whole.json {{"drc_rules": {"Odd_a": 0.1610}}}]
} -body {
    rules::load -file $path
    rules::nm Odd_a
} -cleanup {
    rules::load
} -result 161

test rules-2.6 {a tenth of a nm past a whole nm is refused} -setup {
    set path [rule_file fraction.json {{"drc_rules": {"Odd_a": 0.1601}}}]
} -body {
    rules::load -file $path
    rules::nm Odd_a
} -cleanup {
    rules::load
} -returnCodes error -result "rules: key Odd_a (0.1601 um) is not a whole number of nm"

# ----------------------------------------------------------------------
#  Bad files
# ----------------------------------------------------------------------

test rules-3.1 {truncated JSON names the file} -setup {
    set path [rule_file truncated.json "\{ \"drc_rules\": \{ \"Cnt_a\": 0.16, "]
} -body {
    rules::load -file $path
} -returnCodes error -match glob -result "rules: [file join $scratch truncated.json]: not valid JSON *"

test rules-3.2 {text after the JSON object names the file} -setup {
    set path [rule_file trailing.json "\{\"drc_rules\": \{\"Cnt_a\": 0.16\}\} garbled tail\n"]
} -body {
    rules::load -file $path
} -cleanup {
    rules::load
} -returnCodes error -match glob -result "rules: [file join $scratch trailing.json]: *"

test rules-3.3 {empty file names the file} -setup {
    set path [rule_file empty.json ""]
} -body {
    rules::load -file $path
} -returnCodes error -match glob -result "rules: [file join $scratch empty.json]: not valid JSON *"

test rules-3.4 {JSON without drc_rules names the file} -setup {
    set path [rule_file other.json {{"rules": {"Cnt_a": 0.16}}}]
} -body {
    rules::load -file $path
} -returnCodes error -result "rules: [file join $scratch other.json]: no drc_rules object"

test rules-3.5 {drc_rules that is not an object} -setup {
    set path [rule_file list.json {{"drc_rules": [1, 2, 3]}}]
} -body {
    rules::load -file $path
} -returnCodes error -result "rules: [file join $scratch list.json]: no drc_rules object"

test rules-3.6 {missing file is named} -body {
    rules::load -file [file join $scratch absent.json]
} -returnCodes error -result "rules: [file join $scratch absent.json]: file missing"

test rules-3.7 {failed load keeps the kit's table} -setup {
    rules::load
    set path [rule_file truncated.json "\{ \"drc_rules\": "]
} -body {
    catch {rules::load -file $path}
    list [string match */sg13g2_tech_default.json $rules::file] [rules::nm Cnt_a]
} -result {1 160}

# ----------------------------------------------------------------------
#  Kit selection
# ----------------------------------------------------------------------

test rules-4.1 {unknown kit} -body {
    rules::load -kit nokit
} -returnCodes error -result "rules: kit nokit not found under $env(PDK_ROOT)"

test rules-4.2 {unknown option} -body {
    rules::load -deck x.json
} -returnCodes error -result "rules::load: unknown option -deck"

test rules-4.3 {PDK_ROOT not set} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    rules::load
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "rules: PDK_ROOT is not set"

file delete -force $scratch
cleanupTests
