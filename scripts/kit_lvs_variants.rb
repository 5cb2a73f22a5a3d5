# Runs the kit's KLayout LVS deck on one layout and a list of schematic variants in one KLayout process:
#   klayout -b -r scripts/kit_lvs_variants.rb -rd deck=.../sg13g2.lvs -rd layout=L.gds -rd topcell=CELL
#           -rd variants=LIST -rd out=DIR
# The deck extracts the layout once (its net_only mode) and then compares the extracted netlist with every variant in
# its layout_netlist mode, each in a fresh engine. DIR/results.json names each variant's report and deck log, or the
# error that stopped it. The verdicts are read from those reports by scripts/sd_study.py, not here.
require 'json'

# DECK TEXT
# The DSL interpreter expands "# %include" only for a macro it loads itself, so the deck is expanded here, each
# include relative to the file that names it.
def expand_includes(path, depth = 0)
  raise "include nesting deeper than 16 at #{path}" if depth > 16

  File.readlines(path).map do |line|
    if line =~ /^\s*#\s*%include\s+(\S+)/
      expand_includes(File.join(File.dirname(path), Regexp.last_match(1)), depth + 1)
    else
      line
    end
  end.join
end

# Switches as run_lvs.py passes them with none of its options given
DEFAULT_SWITCHES = {
  'run_mode' => 'flat', 'no_net_names' => 'false', 'spice_comments' => 'false', 'net_only' => 'false',
  'top_lvl_pins' => 'false', 'no_simplify' => 'false', 'no_series_res' => 'false', 'no_parallel_res' => 'false',
  'combine_devices' => 'false', 'purge' => 'false', 'purge_nets' => 'false', 'ignore_top_ports_mismatch' => 'false',
  'implicit_nets' => '', 'input' => nil, 'topcell' => nil, 'schematic' => nil, 'layout_netlist' => nil,
  'report' => nil, 'log' => nil, 'target_netlist' => nil
}.freeze

def run_deck(text, path, switches)
  DEFAULT_SWITCHES.merge(switches).each { |name, value| eval("$#{name} = value") }
  engine = LVS::LVSEngine.new
  engine._start("LVS: #{path}")
  begin
    engine.instance_eval(text, path)
  ensure
    engine._finish
  end
end

# ARGUMENTS
%w[deck layout topcell variants out].each do |name|
  raise "kit_lvs_variants: -rd #{name}=... is missing" if eval("$#{name}").to_s.empty?
end
deck_path = File.absolute_path($deck)
layout = File.absolute_path($layout)
out = File.absolute_path($out)
variants = File.readlines($variants).map(&:strip).reject(&:empty?).map { |v| File.absolute_path(v) }
raise "kit_lvs_variants: no variants in #{$variants}" if variants.empty?

names = variants.map { |v| File.basename(v, '.*') }
raise 'kit_lvs_variants: two variants share a file name' if names.uniq.size != names.size

Dir.mkdir(out) unless File.directory?(out)
deck_text = expand_includes(deck_path)

# EXTRACTION
extracted = File.join(out, 'extracted.cir')
File.delete(extracted) if File.exist?(extracted)
results = { 'layout' => layout, 'topcell' => $topcell, 'extracted' => extracted, 'variants' => [] }
begin
  run_deck(deck_text, deck_path,
           'input' => layout, 'topcell' => $topcell, 'net_only' => 'true',
           'report' => File.join(out, 'extracted.lvsdb'), 'log' => File.join(out, 'extract.log'),
           'target_netlist' => extracted)
rescue StandardError => e
  results['extraction_error'] = e.message.lines.first.to_s.strip
end

# COMPARES
unless results.key?('extraction_error')
  variants.zip(names).each do |variant, name|
    entry = { 'variant' => variant, 'report' => File.join(out, "#{name}.lvsdb"),
              'log' => File.join(out, "#{name}.log") }
    [entry['report'], entry['log']].each { |stale| File.delete(stale) if File.exist?(stale) }
    begin
      run_deck(deck_text, deck_path,
               'input' => layout, 'topcell' => $topcell, 'schematic' => variant, 'layout_netlist' => extracted,
               'report' => entry['report'], 'log' => entry['log'],
               'target_netlist' => File.join(out, "#{name}_layout.cir"))
    rescue StandardError => e
      entry['error'] = e.message.lines.first.to_s.strip
    end
    results['variants'] << entry
  end
end

File.write(File.join(out, 'results.json'), JSON.pretty_generate(results))
