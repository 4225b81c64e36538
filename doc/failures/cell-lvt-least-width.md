# Band load below the kit's least width

The first segmented load with 0.4 um of width a tail unit gave b0's segment pfet_01v8_lvt w=0.4 l=0.35. Every deck of the cell bench then failed on its first operating point with "could not find a valid modelname" for that instance, because the kit's low-threshold PMOS bins start at w=0.42.

b0's segment is now w=0.42 l=0.35, 5 % above its unit, which moves vbp between adjacent bands by well under the fine tail's span.
