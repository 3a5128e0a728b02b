read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(CELL_LEF)

set db [ord::get_db]
set master [$db findMaster $::env(CELL_NAME)]
if {$master == "NULL"} {
    puts "no master $::env(CELL_NAME)"
    exit 1
}

set site [$master getSite]
if {$site == "NULL"} {
    set site_text "none"
} else {
    set site_text "[$site getName] [$site getWidth] [$site getHeight]"
}

puts "master [$master getName] type [$master getType] site $site_text"
puts "width [$master getWidth] height [$master getHeight] pins [llength [$master getMTerms]]"
exit 0
