# Read the kit tech LEF and our LEF, list our masters with their class and size.
#   openroad -no_init -exit tests/cases/lef_read.tcl
# Env: TECH_LEF (kit sg13g2_tech.lef), CT_LEF (our LEF).  Output lines:
#   MASTER <name> <class> <width_um> <height_um> <pins>
read_lef $::env(TECH_LEF)
read_lef $::env(CT_LEF)
set db [ord::get_db]
set n 0
foreach lib [$db getLibs] {
  foreach site [$lib getSites] {
    puts [format "SITE %s %.3f %.3f" [$site getName] \
      [ord::dbu_to_microns [$site getWidth]] [ord::dbu_to_microns [$site getHeight]]]
  }
  foreach m [$lib getMasters] {
    set pins {}
    foreach mt [$m getMTerms] { lappend pins "[$mt getName]:[$mt getIoType]:[$mt getSigType]" }
    puts [format "MASTER %s %s %.3f %.3f %s" [$m getName] [$m getType] \
      [ord::dbu_to_microns [$m getWidth]] [ord::dbu_to_microns [$m getHeight]] [join $pins " "]]
    incr n
  }
}
puts "MASTERS $n"
