if {![info exists env(BIHOLD_LIBS)]} {
  puts "Error: BIHOLD_LIBS is not set."
  exit 1
}
set lib_paths [regexp -all -inline {\S+} $env(BIHOLD_LIBS)]
if {[llength $lib_paths] == 0} {
  puts "Error: BIHOLD_LIBS names no Liberty file."
  exit 1
}

foreach lib_path $lib_paths {
  if {[catch {read_liberty $lib_path} message]} {
    regsub {^Error: } $message {} message
    puts "Error: $message"
    exit 1
  }
  puts "bihold read_liberty: read $lib_path"
}

puts "bihold read_liberty: end"
