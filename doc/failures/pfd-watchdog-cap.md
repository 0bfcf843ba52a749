# Watchdog timer capacitor wired as a diode

The first watchdog capacitor had its drain on the timer node, so it held the node high. The MOS capacitor now has drain, source and bulk on VDD and its gate on the timer node.
