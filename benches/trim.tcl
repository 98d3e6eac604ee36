foreach k [lsort [array names env SIGNOFF*]] { puts "$k=$env($k)" }
puts [pwd]
exit 1
