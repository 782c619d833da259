# Voltage injection alone crossed unity twice

To show that Tv alone differs from the combined loop gain, a test built Tv from a known T with a source-to-load impedance ratio that grows with frequency. At high frequency Tv then tends to that ratio, which rose above 1 again, so |Tv| crossed unity twice and the post rightly refused it.

The comparison now uses a constant ratio of 0.5, for which Tv has one crossing with a clearly wrong margin. The frequency-dependent ratio stays in the test that checks the combination formula itself.
