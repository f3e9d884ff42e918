#pragma once

#include <cstddef>
#include <functional>

namespace ixsat {

// Cores this process may run on, which taskset narrows and hardware_concurrency does not see.
size_t usableCores();

// Calls work(i) for every i below count, on as many threads as there are usable cores. Every call
// runs; then the exception of the lowest index, if any, is thrown, so the outcome does not depend
// on the threads.
void parallelFor(size_t count, const std::function<void(size_t)> &work);

}  // namespace ixsat
