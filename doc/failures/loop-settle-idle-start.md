# Loop: settling run idle for 0.9 us after release

The first behavioural settling run at tt did nothing useful for about 0.9 us. In its first 50 ns the filter's own hold pulled the preset pump node toward vdd/2 (from 0.82 V to 0.87 V). The divider then ran from 52 ns, but vctrl stayed flat at 0.847 V from 0.2 us to 0.85 us, so the pump drew no current at all, not even its 12.5 uA offset sink.

The bias block took its enable from the logic's vco_en, which rises on the first reference edge after reset. A bias-only transient at tt shows the delay: with en rising at 20 ns, ib_cp reaches 90% of its 50 uA at 0.81 us and ib_vco at 0.91 us. The beta multiplier's kick node charges through a w=0.42 l=20 pull-up, so its start-up is slow.

The settling run now ties the bias enable high, so the operating point has the bias running at time zero. The filter's hold input is tied low, and the bench holds the pump node at its preset through a switch that opens when the logic releases hold. The run now leaves its preset on the first divider edge.

That start-up time belongs to the bias block and matters for the cold start, which uses the model. No bench of the project measures it yet.
