// child processes
#pragma once

#include <string>

namespace rageta {

std::string exit_text(int status);
std::string command_output(const std::string& command);

}
