mine = pairs.select { |ep| ep }
puts "#{mine.size} pairs"
